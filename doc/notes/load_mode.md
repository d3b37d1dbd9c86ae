# Wake from a loaded code

With LOAD high at the rise of EN, cal_sar takes CODE_IN as its first trial code at the edge where AEN
rises, waits LOAD_WAIT periods for the bias lines, and runs one integrate-and-compare step at CODE_IN.
Too much Gm gives CODE_IN - 1. Otherwise a second step at CODE_IN + 1 gives CODE_IN or CODE_IN + 1. LOAD
passes the synchroniser's first flop beside EN's and is held in a mode flop from the edge where AEN
rises, so a change of LOAD or CODE_IN while EN is high waits for the next wake. The logic bench covers
every code loaded one below, at and one above the code that the model replica calls for, loads far from
it, code 0 with too much Gm, code 63, LOAD and CODE_IN changed while EN is high, EN pulses in both
tracking steps, and RST_N in the wait, in both steps and after DONE (272 searches, no failure).

## Settling wait

The wait decides whether the first comparison sees the same Gm as the full search, which compares only
after 16 periods of settling and several steps. benches/wake_load.sp starts from the supply ramp, as the
wake bench does, so the bias lines come up from the rails as after a long power-down.

The first cut waited 10 periods. `make load-paths` (studies/load_paths.toml, the five corners, extracted
gm_cell, ref_ladder and strongarm) then gave the right code at every corner when the code above the
calibrated one was loaded, but at slow_hot and slow_cold a load of the calibrated code itself came back
one code low, and at slow_cold a load of the code below came back two codes low. A copy of the slow_cold
deck that also saved the bias lines (scratch, not kept) showed the cause. When the replica integrates,
400 ns after AEN, VBN still stands 2.1 mV above its final 0.4634 V, so every cell carries more tail
current, and the replica's swing at code 41 read 256.99 mV against 253.77 mV after 16 periods of wait,
with the threshold at 254.69 mV. The ladder's taps were 0.6% low at that time as well, but the threshold
and the input fall together, so their ratio holds.

| LOAD_WAIT | Code at slow_cold, calibrated code 41 loaded | Code 40 loaded | Replica at code 41, first step |
|---|---|---|---|
| 10 periods | 40 | 39 | 256.99 mV |
| 13 periods | 41 | 41 | 254.25 mV |
| 16 periods | 41 | 41 | 253.77 mV |

At 13 periods the first comparison at slow_cold reads 0.5 mV above the 16-period one, about a fifth of
one code there, and slow_hot came back right as well (scratch copies of the study's slow_cold and slow_hot
decks with cal_sar compiled at each wait). LOAD_WAIT is 13.

## Timing

DONE rises at the 20th clock edge after EN for one step and at the 25th for two, 0.61 us and 0.76 us
with EN midway between edges. A loaded code that is still right takes two steps, and the code steps from
CODE_IN + 1 back to CODE_IN as DONE rises, so the output settles after DONE.

`make load-paths` with LOAD_WAIT at 13 (studies/load_paths.toml, which also runs CI's wake_load bench;
extracted gm_cell, ref_ladder and strongarm, cmp_front schematic) gave the time from EN to the later of
DONE and the 40 MHz output settled within 1%:

| Corner | Calibrated code | Loaded code + 1 (CI's rows) | Loaded code | Loaded code - 1 |
|---|---|---|---|---|
| typ | 20 | 0.650 us, 20 | 0.800 us, 20 | 0.763 us, 20 |
| slow_hot | 45 | 0.625 us, 45 | 0.775 us, 45 | 0.763 us, 45 |
| slow_cold | 41 | 0.625 us, 41 | 0.800 us, 41 | 0.763 us, 41 |
| fast_cold | 7 | 0.675 us, 7 | 0.825 us, 7 | 0.763 us, 7 |
| fast_hot | 12 | 0.725 us, 12 | 0.850 us, 12 | 0.763 us, 12 |

Every wake came back to the calibrated code, and the gain at 40 MHz after it lay within 0.007 dB of the
full search's. The one-step wake meets 0.8 us with 75 ns to spare. A loaded code that is still right
misses it at fast_cold and fast_hot, by 25 and 50 ns, because DONE rises at 0.76 us and the output then
settles from the trial at CODE_IN + 1. Three waits were tried: 10 periods met the time on every path but
came back one and two codes low at the slow corners, and 13 and 16 periods find the right code. The
wait is set by VBN's approach from above after start-up at slow_cold. A faster settling of cgm_bias and
tail_dac from the rails would shorten it, and that belongs with their drawing. The two-step time stands
in signoff/pending as load_two_step_time.

## A code at the boundary

Once cmp_front was drawn, a wake at fast_hot from code 13, the one above the calibrated 12, came back to
13 (thd bench trial, `signoff sim studies/thd_same_code.toml thd --corner fast_hot`, extracted gm_cell,
ref_ladder, strongarm and cmp_front). A copy of that deck that also saved the ladder, VBN and the replica
read the replica at code 13 0.12 mV below the threshold of 253.80 mV, with a wait of 13 periods and of
16 alike, where one code there is about 9 mV. The full search had compared code 13 right after code 14
and found too much Gm. The first comparison of a load wake follows a code that has settled since AEN,
while each step of the full search follows a code change three periods earlier, so the two can differ by
a fraction of a millivolt, and a calibration that lands within that of a boundary can come back one code
apart. The load_wake_code row holds the code at every corner of the drawn design.
