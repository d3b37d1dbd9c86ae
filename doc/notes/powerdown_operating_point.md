# Power-down operating point fails at slow_cold

With AEN low the whole core has no DC operating point at slow_cold in ngspice: gmin stepping, source stepping and the transient operating point all fail, and every node of the IP reads nan. The same core with AEN high converges, and so does every leaf block alone. In power-down the tails, the PMOS loads and the ladder foot are off, so the filter and replica nodes are held only by leakage, which is very small at -40 C. That is the likely cause, though it has not been proven.

The startup bench starts from this state by design. The thd and powerdown benches start with the logic outputs unknown, which the bridges drive to half VDD until the first clock edge, and the thd bench fails in the same way at slow_cold, also with rshunt and with the unknown level at half VDD or at 0. The powerdown bench was not run at slow_cold, because its row is at fast_cold and 85 C, where it converges.

| Core state at time zero, slow_cold | Plain | `.option rshunt=1e12` |
|---|---|---|
| AEN high, REP_RST high | converges | not tried |
| AEN low, REP_RST high (startup bench) | fails | converges |
| AEN low, REP_RST low | fails | fails |

rshunt places 1 TOhm from every node to ground, about 1 pA a node. The released decks do not carry it, because it is an ideal resistor on every node of the IP, and it does not rescue the thd bench. With REP_RST low in power-down every replica switch except the dummy load is open, which leaves C_R and the replica outputs floating. A defined power-down state for those nodes (a switch to VCM or VSS held on while EN is low) and for the filter nodes might let the solver find the operating point without an option.

## Fix

The wake, thd and powerdown benches no longer solve that operating point. Their supplies, VREF and the input common mode ramp up from zero over 20 ns, and the transient starts from all nodes at zero (uic), which is the power-up that the IP sees in use. EN rises at 50 ns, after RST_N. The wake bench ran through at slow_cold this way. In power-down, cal_sar now holds REP_RST high, so C_R sits at VCM through the reset switches instead of floating. The startup bench keeps its `.ic` starts at both rails and converges with the rshunt option of signoff/majolica.toml.
