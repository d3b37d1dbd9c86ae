# The fast_hot corner

The locked corners now include fast_hot (ff, 1.14 V, 85 C, bcs passives). It is the corner where fast
transistors run hot at the low supply, and it gives the lowest cell gain of the specification's range.
Before it was locked it was run as the crossing fast_hot_low of `make crossings` (Corner crossings), with
the same figures as below.

## Figures

Each bench was run alone at fast_hot with `signoff sim signoff/majolica.toml BENCH --corner fast_hot
--samples 0`, on the extracted gm_cell in every filter slot and the replica, with the other blocks as
schematics.

| Row | Figure | Limit | Status |
|---|---|---|---|
| cutoff | 44.43 MHz, code 14 | 37.6 to 42.4 MHz | missed |
| group_delay | 9.44% | at most 5% | missed |
| function | -2.24 dB | -3.45 to -2.65 dB | missed |
| thd | -44.5 dB | at most -40 dB | met |
| noise | 23.1 nV/rtHz | at most 50 nV/rtHz (stretch) | met |
| wake_time | 1.481 us | at most 2 us | met |
| replica_swing | 251.5 mV | at least 200 mV | met |
| calibrated_code | 14 | 4 to 59 | met |
| cm_phase_margin | 63.9 deg | at least 50 deg | met |
| replica_cm_phase_margin | 65.8 deg | at least 50 deg | met |
| startup | 0.302 us | at most 0.4 us | met |
| bias_startup | 0.010 us | at most 0.4 us | met |
| reset_residue | 0.001 mV | at most 1 mV | met |
| comparator_systematic_offset | 0.029 mV | at most 1 mV | met |
| comparator_memory | 0.040 mV | at most 0.3 mV | met |
| model_fit | 0.50% | at most 1% | met |
| model_agreement | 2.92% (model 43.13 MHz at code 12) | at most 3% | met |
| cell_gain | 23.2 dB | at least 34 dB | missed |
| cell_phase_spread | 6.06 deg | at most 0.2 deg | missed |
| gm_cell cm_phase_margin (drawn cell alone) | 89.2 deg | at least 50 deg | met |

The active supply current was 3.18 mA there, against 3 mA, but that row holds at typ alone.

The table is from the former ratio V_thr/V_in = 6. With the ratio at 3 and the filter trim at 1.087
(Droop against loss), fast_hot calibrates to code 12 and 41.57 MHz, its gain at 40 MHz is -2.70 dB and
its group-delay deviation 8.74% (-2.679 dB at the final trim of 1.0845), so the cutoff and function rows are met there and group_delay is not.
The model agrees within 0.85% at fast_hot and 0.58% at fast_cold.

## Cause

The output common mode equals the input common mode, so an outer pair and its cascode share the outer
pair's gate-source voltage, and VGS(outer) - VDSAT(outer) - VDSAT(cascode) is -92 to -97 mV at fast_hot
whatever VBC is (Cascode bias and input-pair headroom). The outer pairs run in the linear region, the
cell's gain falls to 23.2 dB, and its excess phase leaves the typical profile by 6.1 degrees because the
lead compensation no longer tracks. The replica then loses about w_R T/(2A) of its swing, so cal_sar
picks a higher code, and the filter's cutoff lands 11% above typ. The excess phase raises the group delay
towards 40 MHz.

The mend needs either a cell that keeps its outer pairs in saturation at fast_hot, or a calibration whose
droop cancels the filter's loss (V_thr/V_in near 2.5, C_R near 6.2 pF). Neither is built yet, and the
missed rows stand in signoff/pending.

## Model fits at fast_hot

The model bench first stopped at fast_hot. Above code 15 the cell's input admittance has no pole inside
the 1 to 200 MHz sweep, and the fit placed it at about -1e-18 s. At code 59 the transadmittance's pole
and zero nearly cancel, and the fit placed the pair at -0.48 and -0.59 ns, which would make the model
unstable. Each fit now holds a pole beyond ten times the sweep's top (80 ps) at that floor and fits the
remaining terms again, and the model clamps each law's time constant at the same floor. At code 59 the
held fit is within 0.08% of Gm, against 0.03% for the free one.
