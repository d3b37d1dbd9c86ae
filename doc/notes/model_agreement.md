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
cell at those codes.

### Cause of the time step failure

The output polynomial fitted to the widened cell has a negative fifth-order term at the replica's codes
(go5 = -41 uS/V^4 at code 13 of fast_hot). Its current therefore turns back near 1.3 V of output swing
and crosses zero again near 2.7 V. With the cell's outputs shorted by the reset switch, the operating
point settled on that false root (-0.65 V and 2.05 V on the two outputs), and when the reset opened the
negative conductance beyond the turn ran away, which the solver reported on vdd#branch. With the fifth-order
term set to zero in a copy of the deck the run finished (benches/model_gain.sp at fast_hot and code 13,
copied from `signoff sim signoff/majolica.toml model --corner fast_hot --samples 0 -j 1`), which is why
neither the edge, the step, the integration method nor the ladder's top node changed anything.

### Fixes

| Attempt | Change | Effect |
|---|---|---|
| 1 | Every polynomial of the model cell runs on along its tangent beyond the span of its sweep, and the minimax fit holds each slope to one sign up to that span at every code from 0 to 63 | the replica's deck runs at every corner; the fit at slow_cold rose to 1.11%, because the slope constraint binds where the pairs steer their whole current |
| 2 | As 1, with the transfer's polynomial ending at a knee chosen from 0.20 to 0.30 V and its tangent beyond | fit 0.61% at slow_cold (knee 0.23 V), 0.43% at fast_hot |
| 3 | As 2, with the cross term of input and output swing (vd vod^2, vd vod^4, vd^2 vod, vd^2 vod^3), from the output sweep repeated at the ladder's V_in | replica at fast_hot 4.26% to 3.63%, at slow_hot 3.14% to 3.02% |
| 4 | As 3, with every transfer point up to 100 mV held within 1% of its own current | g1 within about 1% of the cell's slope; filter at fast_hot 2.48% to 0.69% |

A seventh-order polynomial over the whole +-300 mV cannot fit slow_cold within 1% even with free
coefficients at each code (0.99% at code 8), since the transfer there flattens to 3% of its small-signal
slope at 300 mV. The knee keeps the polynomial in the region where it can follow the cell and continues
with a straight line where the cell is nearly flat. A cubic law in the tail current did not help there
(1.11%). Holding the points near zero tighter than 1% costs too much of the fit at slow_cold (0.6% gave 1.62%).

At fast_hot and code 13 the cell's differential current at 84.6 mV of input falls by 0.71 uA more at
+300 mV of output than the input and output sweeps alone give (0.37 uA at 250 mV, 1.25 uA at 350 mV),
because the outer pairs run in the linear region there (The fast_hot corner). The DC common-mode current
of the cell at 300 mV of swing is -0.84 uA, a 4 mV fall of the output common mode through the 217 uS
loop. A 15 mV rise of the output common mode lowers the output loss at 300 mV from 6.08 to 5.45 uA.
These figures come from copies of the cell deck at fast_hot and code 13.

The figures of each attempt (`signoff sim signoff/majolica.toml model --corner X --samples 0 -j 1`, or
`-j 2` for the five corners together):

| Attempt | Corner | Fit | Whole | Filter, same code | Replica, same code |
|---|---|---|---|---|---|
| 2 | typ | 0.36% | 1.32% | +0.70% | +2.05% |
| 2 | slow_hot | 0.28% | 1.09% | +2.20% | +3.14% |
| 2 | slow_cold | 0.61% | 1.68% | +1.68% | +0.30% |
| 2 | fast_cold | 0.60% | 0.84% | +1.94% | +1.61% |
| 2 | fast_hot | 0.43% | 4.83% | +2.48% | +4.26% |
| 3 | slow_hot | 0.28% | 1.09% | +2.20% | +3.02% |
| 3 | fast_hot | 0.43% | 2.43% | +2.48% | +3.63% |
| 4 | typ | 0.38% | 1.69% | +0.32% | +2.02% |
| 4 | slow_hot | 0.28% | 0.33% | +1.82% | +2.78% |
| 4 | slow_cold | 0.84% | 0.84% | +0.84% | +0.33% |
| 4 | fast_cold | 0.79% | 0.02% | +0.02% | +0.99% |
| 4 | fast_hot | 0.43% | 4.02% | +0.69% | +2.41% |

With attempt 4, model_fit, model_filter_agreement and model_agreement meet their limits at every corner
but fast_hot, where model_agreement reads 4.02% against 3%. The model calibrates to code 10 there against
the transistors' 12, because its replica still integrates 2.41% more. Before attempt 4 the filter's error
cancelled part of the replica's, so the whole figure met its limit (2.43%) while both parts missed.

### Replica, what is left

A deck with both replicas side by side on their own ladders, bias chain and phase drivers (fast_hot,
code 13, model of attempt 2) shows the rest. The transistor replica starts to integrate about 0.45 ns
later than the model, which is 4.3 mV (1.6%) at the end of the reference period, and it gains 2.6 mV
after INT opens, so at the strobe the delay costs only about 0.6%. Its slope is 1.5% lower at 100 to
160 mV of swing, where neither the loss nor the cross term acts, and 4.2% lower at the end. Of the
difference in slope, the cross term accounts for about 0.9% of swing and the transfer at 84 mV, which
the fit of attempt 2 placed 0.6% high, for part of the rest. The delay is most likely the transmission
gates, which conduct only once INT or INTB is a threshold past VCM, against the model's switch at half
the supply. The model's common-mode loop still holds the output common mode at VCM, while the
transistor replica's moves by about 2 mV at fast_hot.

## After C_R was preset to -V_in

With the replica's C_R preset to -V_in through 32 um switches with half-size dummies, the model bench
(`signoff sim signoff/majolica.toml model --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0
-j 5`, extracted gm_cell) read model_agreement 3.57% to 5.65% and model_replica_agreement 2.49% to 7.21%
(worst fast_hot), while model_fit (0.28% to 0.84%) and model_filter_agreement (0.11% to 1.56%) were met.
The model calibrated 2 to 6 codes below the transistors.

Cause, found at typ with the transistors' calibration deck and the model's replica deck side by side at
code 21, both with their waveforms written out:

- Both presets and both offset periods agree within 1 mV (-83.7 against -84.5 mV at the end of the
  reset, -78.4 against -78.3 mV at the end of the offset period).
- Over the reference period the model ramps about 5% faster: 266.8 mV held at the strobe against the
  transistors' 253.9 mV. The cell's DC output current at V_in = 84.5 mV and code 21 (45.9 uA at no
  output swing, 43.3 uA at 250 mV) is the same in both, so the difference is capacitance.
- The model gave the preset switch one open switch side (11.8 fF). On the transistors, the open 32 um
  preset switch with its closed half-size dummies loads each side of C_R with 192.5 fF, and a closed
  8 um signal switch holds 81.3 fF of channel and overlap capacitance against 23.6 fF for its two open
  sides (ac runs of these devices alone at typ, 40 MHz).
- The ac bench read the transistors' swing 0.1 ns before cal_sar's REP_INT falls, while the replica's
  switches see INT behind core's two inverters, about 0.4 ns later; the reading missed 3.7 mV of
  ramp that the comparator still sees (250.4 mV read, 254.1 mV 0.5 ns after REP_INT falls).

Fixes (attempt 5):

- benches/model_cell.sp measures cswitch_on (a closed signal switch, both sides together) and cpreset
  (the preset network on one side of C_R while C_R integrates), scripts/model_bench.py passes them as
  switch_on_cap and preset_cap, and model/replica.sp puts half a closed switch at each end of the switch
  that is closed while C_R integrates, and cpreset on each side of C_R.
- benches/ac_calibrate.sp reads the end of the reference period 0.1 ns before INT at the replica's
  switches falls through half the supply, and benches/model_gain.sp reads the model 0.1 ns before its
  INT does. Both benches also print the swing held at the strobe (rep_held_mv, and vrep_mv of the model),
  and the model bench prints their difference as replica_held_error_signed_pct, which no row holds.

| Attempt | Corner | Fit | Whole | Filter, same code | Replica, same code | Replica, held |
|---|---|---|---|---|---|---|
| 5 | typ | 0.38% | 0.31% | +0.31% | +0.95% | +1.33% |
| 5 | slow_hot | 0.28% | 2.52% | +1.59% | +1.32% | +1.80% |
| 5 | slow_cold | 0.84% | 2.76% | +0.88% | -1.16% | -0.75% |
| 5 | fast_cold | 0.79% | 0.11% | -0.11% | -0.31% | +0.17% |
| 5 | fast_hot | 0.43% | 1.07% | +1.07% | +1.78% | +2.09% |

(`signoff sim signoff/majolica.toml model --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0
-j 5`, extracted gm_cell, filter trim 1.068.) All four model rows are met at the five corners. The model
calibrates to the transistors' code at typ and at both fast corners, and 3 to 4 codes low at the slow
corners, where the whole figure (2.52% and 2.76%) keeps the least margin to its 3%. With the preset
switch's capacitance only, before the reading was moved, the replica figures were 2.14% at typ, 2.89%
at fast_hot and 0.63% at fast_cold (the same command at those three corners).
