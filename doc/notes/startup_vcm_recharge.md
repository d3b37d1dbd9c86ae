# Start-up is set by the VCM tap

In power-down the ladder foot is open and ref_buffer's power-down switch joins the top of the string to VREF, so VCM and the other taps sit at VREF (1.0 V). When AEN rises the taps fall to their working values through the rppd string, and VCM, with its 4 pF, is the slowest of them. Every CMFB loop follows VCM, so the common mode of each filter node and of the replica settles with it, while the bias lines (VBN, VBP, VBC and the cgm_bias nodes) finish within 0.3 us. The copy started from VSS is the slower one, because the replica reset switches share the charge of its empty capacitors with the VCM tap.

Earlier netlists of the blocks read 0.394 us at typ and 0.417 us at slow_hot, against 0.4 us, both on common-mode nodes of the copy started from VSS. The present netlists (replica with its sense inputs brought out to the core) read as follows, and the slowest node is the replica output common mode of the copy started from VSS at every corner.

| Corner | t_start_us |
|---|---|
| typ | 0.333 |
| slow_hot | 0.325 |
| slow_cold | 0.372, run with rshunt (see powerdown_operating_point.md) |
| fast_cold | 0.319 |

The margin is smallest at slow_cold. A lower ladder impedance at the VCM tap, or a precharge of the taps to their working values in power-down, would widen it.

With ref_buffer driving the string (doc/notes/vcm_source_resistance.md) the bench reads 0.302 us at fast_hot and 0.327 us at slow_cold (`signoff sim signoff/majolica.toml startup --corner fast_hot` and `--corner slow_cold`, `--samples 0`). VCM itself settles in 0.12 and 0.16 us at fast_hot and in 0.09 and 0.26 us at slow_cold (copies from VDD and from VSS), and the slowest node is the replica cell's output common mode at both corners.
