# Settling after the last code step

The wake bench used to hold a DC input until after DONE. A gm-C filter's DC gain does not depend on Gm,
so no code step moved the output, and wake_time read DONE's clock count (1.481 us at every corner) without
ever seeing the output settle after the search.

The bench now applies a 40 MHz tone of 50 mV peak from the start of the run to 1.90 us (2.00 us when the figures below were taken), near the cutoff,
where every code step changes the output's amplitude and phase, and the DC steps of +50 mV and -50 mV
follow it, 120 ns each. `scripts/wake_figures.py` fits the tone's phasor over each whole period from EN and over the
last eight periods of the tone, and takes the output as settled after the last period whose phasor differs
from the final one by more than 1% of its magnitude. wake_time is the later of DONE and that time, and the
function row's gain at 40 MHz is the final phasor's magnitude against the DC gain.

## Results

`signoff sim signoff/majolica.toml wake --corner typ,fast_hot,slow_cold --samples 0`, extracted gm_cell,
other blocks schematic, V_thr/V_in = 3 and the filter trim at 1.087:

| Corner | Code | DONE after EN | Output settled after EN | wake_time | Gain at 40 MHz |
|---|---|---|---|---|---|
| typ | 20 | 1.481 us | 1.525 us | 1.525 us | -3.328 dB |
| slow_cold | 41 | 1.481 us | 1.350 us | 1.481 us | -3.256 dB |
| fast_hot | 12 | 1.481 us | 1.600 us | 1.600 us | -2.697 dB |

At slow_cold the last search steps moved the output by less than 1%. At fast_hot the output's error fell
from 4.3% at DONE to 1.4% 70 ns later and then by about a third every 25 ns, a tail that the filter's own
response (about 25 ns to 1%) does not explain. It is most likely the bias lines settling after the last
code step at that corner, which was not probed. The row holds with 0.4 us to spare.

The tone was shortened by 100 ns and each DC step from 150 ns to 120 ns to save run time (CI time). At
fast_hot the gain at 40 MHz then read -2.676 dB against -2.679 dB, wake_time stayed 1.600 us and the
supply current read 2.993 mA against 2.992 mA (`signoff sim signoff/majolica.toml wake --corner fast_hot
--samples 0`, against the clean-clone CI run of commit 716d364).
