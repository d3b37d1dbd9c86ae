# Start-up at code 32

With the resized cell the startup bench read 0.424 to 0.644 us against the 0.4 us of the startup row. Three parts of the circuit were slow, and the bench held two copies at code 0 that no longer stand for a state of the IP.

## Cause

The kick of cgm_bias did not act. Its enable switch XMN3 sat between the kick device XMN2 and VSS. In power-down the node between them (NS) charged towards KICK less a threshold, and when EN rose it fell again and pulled KICK down through the gate of XMN2. A deck of cgm_bias alone at fast_cold, -40 C (build/scratch/kick, schematic, EN through a kit buffer) showed NS at 1.18 V in power-down and KICK falling from 1.32 V to 0.73 V within 0.1 ns of the EN edge. VBP then fell only to 0.79 V, against 0.59 V with the switch above XMN2.

VCM settles through the rppd string with 4 pF on the tap, 2 pF on each of the other four taps and the replica and comparator gates that are reset to it. The same deck of ref_ladder alone with 1.5 pF more on VCM (build/scratch/ladder, started from VSS) settled VCM to 1% in 351 ns at slow_hot with 1 um units. In the whole circuit every common-mode loop follows VCM, so the replica and filter common modes settle with it.

VBC of the copy started from VDD is pulled below its level by the falling common mode of the cells, through the lead capacitors and the cascode gates. Only XQ1 of tail_dac lifts it back, at 18 uA.

cal_sar loads code 100000 at the clock edge where AEN rises, so the analog core never runs enabled at code 0 and the copies at code 0 in the startup bench were removed. The copies at code 32 started from VDD and from VSS remain.

## Fix

| Block | Change |
|---|---|
| cgm_bias | XMN3 is placed between VBP and the drain of XMN2, and XMN2's source goes to VSS, so NS stays at VSS in power-down |
| ref_ladder | every rppd unit is 2 um wide instead of 1 um, and the top segment is four units and 1.75 um, which puts VCM back at 0.6996 V at typ with the 1 kOhm source at VREF |
| tail_dac | XQ1 to XQ3 are doubled, so the VBC stack runs at 36 uA |

The wider units halve the string, so it draws about 72 uA from VREF at typ instead of 36 uA. This current comes from VREF and not from VDD, so it is not part of the active current. The ladder deck above settled VCM in 176 ns at slow_hot with the new string, and VCM ends at 0.6947 V (fast_cold) to 0.7041 V (slow_hot) against 0.6971 to 0.7021 V before. VTP - VTN is a ratio of the units below VCM, so it does not change.

## Results

All runs are `signoff sim signoff/majolica.toml` on the schematic netlists with `--samples 0`.

| Run | Netlist | typ | slow_hot | slow_cold | fast_cold | Slowest node |
|---|---|---|---|---|---|---|
| build/runs/r1_switch | cgm_bias switch only, bench at code 32 | 0.345 | 0.405 | 0.401 | 0.323 | VCM and replica common mode of the copy from VSS |
| build/runs/r5_final | all three changes | 0.316 | 0.331 | 0.329 | 0.284 | replica cell common mode, from VSS (from VDD at slow_cold) |

The figures are startup.t_start_us in microseconds. The other rows of build/runs/r5_final are given below.

| Row | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| bias_startup.t_bias_us | 0.022 | 0.013 | 0.052 | 0.040 |
| cmfb.pm_deg | 61.97 | 67.23 | 63.26 | 56.17 |
| cmfb.pm_replica_deg | 66.84 | 71.88 | 70.70 | 60.05 |

The powerdown bench read 1.294 uA at fast_cold, 85 C, against 1.292 uA in build/runs/r1_switch, which had neither the ladder nor the VBC change. The wake bench at typ (build/runs/r5_wake_typ) calibrated to code 20 with 2.487 mA, -3.162 dB at 40 MHz and 253.2 mV at the replica.

## Overshoot of KICK

With the switch above XMN2, NS jumps from VSS towards VBP when EN rises and lifts KICK through the channel of XMN2. The cgm_bias deck read KICK at 1.50 V for about 11 ns at fast_cold (1.32 V supply), at -40 C and at 85 C, and 1.28 V at slow_cold (1.14 V supply). This is above the 1.32 V top of the supply range. A 0.25 pF cap_cmim from KICK to VSS held it at 1.327 V, but KICK then could not charge within the 0.2 ns of power-down at the start of the bias_startup bench, and the copies started dead and from VSS stayed at zero current (t_bias_us 54.5 us at typ, build/runs/r4_final). The same cap as a gate capacitor leaked about 70 nA in power-down at fast, 85 C (build/runs/r3_final, stopped after its powerdown and cmfb runs). Neither is in the netlist, and the overshoot is open.

Two more attempts were run at fast_cold, typ and slow_cold in a copy of the bias_startup deck that also
records KICK (schematic, `signoff sim` with a scratch configuration outside the project). A dummy PMOS
of half XMP2's width, its drain and source on KICK and its gate on ENB, took the charge of XMP2's edge
and held KICK at 1.42 V at fast_cold. With the dummy, XMN2 at 1 um by 0.13 um and XMN3 at 0.5 um by 1 um,
so that NS stays lower while XMN3 sets the kick current, KICK reached 1.35 V from the dead and VSS starts
and 1.41 V from VDD. bias_startup stayed at 0.043 us or less in both. Neither reached 1.32 V, and neither
is in the netlist. The kick was then redesigned so that no node of it floats, as described in the note
Start-up kick without overshoot.

## Not run

The wake bench was run at typ only, and the ac, thd, cell, comparator and reset_residue benches were not run with these netlists. No mismatch samples were run. The crossings of supply, temperature and passives were not run.

