# Model against transistors

The model bench calibrates the model through cal_sar and compares its cutoff with the transistors',
calibrated in the same bench (model_agreement, within 3%). The first cut missed at typ, and the model
then needed three changes. Each figure below comes from the model bench on the extracted gm_cell, at
the corner named.

| Cut | Model | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| 1 | ideal ladder taps and switches, linear output conductance, capacitances at code 32 | -3.8% (code 16 against 20) | | | |
| 2 | kit ladder, switch resistance and capacitance, output polynomial, excess phase as a lead at code 32 | -1.0% | -4.6% | -2.1% | -2.4% |
| 3 | as 2, lead and capacitances with laws over code | -3.7% (model alone) | -3.8% (model alone) | | |
| 4 | transadmittance and input admittance against frequency, minimax fit | -1.3% | -1.9% | +0.4% | -2.5% |

"Model alone" rows were run with the model bench's `--level-sweep` mode and compared with the
transistors' figures of the run before, since the transistors had not changed.

## Replica

The first model replica integrated 6.9% more than the transistor replica at typ and code 20 (a scratch
deck of both replicas side by side on the same bias chain). The kit's ladder loads the taps through the
cell's 280 fF inputs, the switches' 826 Ohm and 12 fF slow the start of each phase, and the output
current falls by about 2 uA at 250 mV of output swing, three times what the linear conductance measured
over +-20 mV gave. With these in the model (cut 2) the gap fell to 1.5% at typ and 3.5% at fast_cold and
code 7. What is left is dynamic. The transistor replica's output common mode rises by 27 mV during the
integration at fast_cold, and its output keeps rising for a nanosecond after INT opens, while the model's
common-mode loop holds. The DC cross term of input and output swing is below 0.1 uA and does not explain it.

## Filter

At the same code the model filter ran 3.7% faster than the transistors at typ. The extracted cell's
transadmittance leads by 0.8 degrees at 40 MHz and rises in magnitude by 2% at 80 MHz and 14% at
140 MHz at slow_hot and code 7, from the doublet of its lead capacitors. Its input admittance has a
negative conductance that rises with the square of frequency (-3 uS at 41 MHz, -25 uS at 141 MHz), as
large as the output conductance of the two cells at a node. A lead term alone (cut 2 and 3) could not hold
both. Cut 4 fits Gm (1 + t_a s + t_b2 s^2) / (1 + t_p s) and C_in s + k_in s^2 / (1 + t_k s) to the
cell's admittances from 1 to 200 MHz at every code, within 0.03% of y21 and 0.2% of y11 at slow_hot and code 46. At
slow_hot and code 46 the model filter then read 42.34 MHz against the transistors' 41.96 MHz, where
the lead term alone gave 41.05 MHz.

## Result

With cut 4 the model's calibrated cutoff lies within 0.4% (slow_cold) to 2.5% (fast_cold) of the
transistors' (`signoff sim signoff/majolica.toml model --corner typ,slow_hot,slow_cold,fast_cold
--samples 0`). The model still calibrates one to three codes below the transistors because of the
replica's remaining gap. At fast_cold one code is about 3% of Gm, so that corner keeps the least margin.
The input admittance's fit at code 4 of slow_cold is poor (11%), because its pole leaves the sweep
there; slow_cold calibrates near code 40, where the fit holds within 1%.

## Filter and replica apart

With V_thr/V_in at 3 the whole agreement improved (0.57% at fast_cold, 0.85% at fast_hot, 1.22% at typ),
but the two parts still cancel. The model bench now also runs the model filter at the transistors'
calibrated code and the model replica (benches/model_gain.sp) at the code of the transistors' last
reference period, and compares the cutoff and the replica's swing at the end of that period
(`signoff sim signoff/majolica.toml model --corner typ,fast_cold,fast_hot --samples 0`):

| Corner | Filter, same code | Replica, same code | Whole |
|---|---|---|---|
| typ | +0.60% | +1.98% | 1.22% |
| fast_cold | +3.69% | +2.20% | 0.57% |
| fast_hot | +1.58% | +3.53% | 0.85% |

A positive replica error makes the model calibrate lower, and a positive filter error makes its filter
faster, so the two cancel in the whole figure. The rows model_filter_agreement and model_replica_agreement
hold each part within 2%, and both miss.

The filter's part at fast_cold comes from the transfer fit. The minimax fit bounds the error in full
scale, so the small-signal slope g1, which sets the filter's Gm, lands 2.9% above the cell's slope at
40 mV and code 7 of fast_cold. A fit held to each code's small-signal slope within 1% (an extra linear
constraint on the g1 law, tried on the transfer sweeps of that run) reached 1.36% of full scale at
fast_cold against the 1% of model_fit, with quadratic laws and with cubic ones alike, so the seventh-order
form cannot hold both there. The replica's part is not from the transfer, which lies within 0.7% at
84 mV at these codes. The replica's large-signal output loss at 125 mV a side is the likely rest, and it
is not modelled yet.

## After the cascodes were widened

The cascodes of gm_cell were widened to 117 um for the group delay at fast_hot (The fast_hot corner,
Attempts at the group delay). In the clean-clone CI run that followed, the model bench fitted the
model from the new cell at every corner, but:

| Corner | Fit | Whole | Filter, same code | Replica, same code |
|---|---|---|---|---|
| typ | 0.41% | 1.52% | 0.35% | 1.94% |
| slow_hot | 0.28% | not measured | not measured | not measured |
| slow_cold | 1.004% | not measured | not measured | not measured |
| fast_cold | 0.88% | 0.92% | 3.99% | 2.23% |
| fast_hot | 0.43% | not measured | not measured | not measured |

At slow_cold the fit misses the model_fit row's 1% by 0.004%, so the bench stops before calibrating. At
slow_hot and fast_hot the model replica's deck (benches/model_gain.sp, at the transistors' replica
code 45 and 13) stops with a time step too small on vdd#branch 0.1 ns after the reset opens, and the
bench exits with an error, which voids the fit figures of those runs as well. The transistor decks and
the model's calibration deck run at the same corners. Copies of the deck in the run folders were tried:
an edge of 50 or 300 ps instead of 100 ps, the offset switch delayed by one edge, steps of 0.1 ns at
most, trapezoidal integration and a gmin of 1e-10 all stopped in the same place at slow_hot. A 1 pF
ideal capacitor on the ladder's top node, or an ideal copy of VREF there in place of ref_buffer, ran at
slow_hot (258.8 mV, against 257.6 mV with the buffer at typ) but not at fast_hot, and a kit capacitor
of 1 pF there did not help at either. The fault therefore lies in the model cell fitted to the widened
cell at those codes, most likely its output polynomial, whose conductance can turn negative away from
the fitted range (Droop against loss, Gain sweep). The rows stand in signoff/pending.
