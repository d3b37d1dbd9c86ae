# CI time

`.ci/run` must finish within 120 minutes on a machine that may have only 2 cores, so a whole run stays
within 11,000 core-seconds (user plus system time). With the fifth corner locked, every corner row runs
once more, and each planted fault reruns its row at five corners. Most of the time goes into the
whole-circuit transients that calibrate through cal_sar in d_cosim (ac, wake, thd and the model bench's
transistor reference) and into the comparator bench's bisection.

## Changes

**trtol with XSPICE.** ngspice cuts trtol from 7 to 1 in any circuit that holds XSPICE devices, so the
d_cosim transients took about half as many steps again as the same circuit would without the logic. The
sign-off configuration sets `xtrtol=7` in its start-up lines. The calibration deck of the ac bench was run
at fast_hot both ways, directly with ngspice in a copy of its run folder:

| Setting | Steps | CPU | Code | Replica at the six comparisons, largest difference |
|---|---|---|---|---|
| trtol 1 (ngspice's default with XSPICE), 0.5 ns steps at most | 11,394 | 155 s | 14 | |
| trtol 7, 0.5 ns | 7,479 | 104 s | 14 | 0.014 mV |
| trtol 7, 1 ns | 6,155 | 92 s | 14 | 0.038 mV |
| trtol 7, 2 ns | 5,605 | 85 s | 14 | 0.105 mV |

The calibration deck then ran with trtol 7 and steps of 1 ns at most. 0.04 mV of 250 mV is a fiftieth
of the comparator's memory. The ac bench at typ then gave exactly the code, cutoff, group delay and noise
of the run before (code 20, 39.13 MHz).

**Comparator search.** The bench bisected both trip points over +-5 mV in nine halvings each. The first
search now starts at +-2.5 mV and the second at +-0.31 mV around the first trip point, each halved to the
same 0.02 mV, and a bracket that closes without a high and a low decision is widened once to +-5 mV. A
run takes 13 transients instead of 18. At typ the figures moved by no more than the resolution (offset
-0.013 to -0.008 mV, memory 0.020 to 0.010 mV).

**Rows at fast_hot.** comparator_offset_fast_hot and comparator_memory_fast_hot ran at ff, 85 C and both
1.14 V and 1.32 V. At 1.14 V that is now the corner fast_hot, where comparator_systematic_offset and
comparator_memory hold the same limits, so the two rows keep 1.32 V alone.

**Second round.** The first clean-clone `.ci/run` with these changes, five corners, the drawn ref_ladder
and strongarm in the whole-circuit benches and 12 signoff jobs took 1,902 s and 12,429 core-seconds
(205.6 minutes of user and 1.5 of system time), although it stopped after signoff/majolica.toml on a
malformed pending key, before the ref_ladder and strongarm configurations and the tests. One run of the ac
bench at typ took 151 s with a single other run beside it, so the single-bench figures below, taken at
fast_hot, had understated the cost. Then:

- The comparator's second search starts at +-0.08 mV, since the memory reads 0.01 to 0.04 mV at every
  corner, and its transients take 1 ns steps at most. A run takes 11 transients and 50 s instead of
  69 s, with the figures at typ unchanged.
- The calibration deck takes steps of 2 ns at most (0.1 mV of difference in the table above, 0.02 mV
  at typ) and the thd deck 1 ns (THD at typ -51.365 dB against -51.367 dB with 0.5 ns). The wake deck keeps
  0.5 ns, because 1 ns moved its gain at 40 MHz by 0.05 dB at fast_hot.
- The model bench stops after the fit when the fit misses the model_fit row's limit, because the
  agreement of such a model means nothing. The agreement rows then fail as not measured. This cuts the
  planted DAC fault, which reruns the model bench at five corners, to the block runs and the fit.
- signoff runs one job a core (8) instead of 12.

The clean-clone `.ci/run` of commit 0c5f7b7 then passed in 1,393 s with 9,492 core-seconds (156.8 minutes
of user and 1.4 of system time): signoff's rows of signoff/majolica.toml took 1,068 s and its planted
faults 207 s of that, and all four configurations and the tests ran. That left 14% of the 11,000
core-seconds and held the 30 minutes that the specification aims at.

A second clean-clone run, of commit 220fe83, which only moved the layout scripts' shared code into one
module and drew the same three GDS files polygon for polygon, took 1,650 s and 11,377 core-seconds (188.0
minutes of user and 1.6 of system time). Every part was slower by about the same share (rows 1,298 s
against 1,068 s), with nothing else running on the machine, so the core-second count of the same work
varies by about 20% from run to run here. A third run, of commit 716d364 (one shared least-squares helper in the
model bench, with the same fits bit for bit), took 1,600 s and 11,092 core-seconds. The budget is therefore not held with margin, and the item
stands in signoff/pending as ci_time.

**Third round.** Each change below was checked against the figures of the run before at the corner
named, with `signoff sim` of the bench alone:

- The THD window is two periods of 4 MHz instead of four. In the typical run's waveform, two periods from
  the same start gave -51.364 dB against -51.365 dB over four, so thd ends at 2.2 us and thd_low_code at
  1.1 us.
- The wake bench's tone ends at 1.90 us instead of 2.00 us and its DC steps last 120 ns instead of
  150 ns. At fast_hot the gain at 40 MHz read -2.676 dB against -2.679 dB and wake_time stayed 1.600 us.
- The comparator's transients take steps of 2 ns at most. At typ, slow_hot and fast_hot every figure
  stayed within the 0.02 mV resolution (the memory at slow_hot moved from 0.021 to 0.040 mV, one step),
  and a run took 52 s instead of 57 s.
- The model bench runs its comparator search only once the fit has met the model_fit row, so the planted
  DAC fault no longer runs it at five corners.
- The ac, model, thd and wake_load benches calibrate the same netlist at the same corner with the same
  deck, so the first of them runs it and the others read its log (scripts/shared_run.py). The run is
  keyed by the deck, the header, the netlist without its comment lines, every included file, the
  compiled logic and ngspice's start-up lines, and it is shared only inside one signoff output folder.
  At fast_hot the model bench then read exactly the figures of the run before.
- Two cheaper thd benches were tried and dropped. One woke from the code above the calibrated one with
  LOAD high, which read within 0.04 dB of the full search, but at fast_hot, once cmp_front was drawn, the
  load wake came back one code higher (Wake from a loaded code), and the bench would then have measured
  another code. The other held the calibrated code from bench sources without cal_sar and its clock,
  and read -44.57 dB at fast_hot against -44.28 dB after the full search, so it left something out. The
  thd bench keeps the full search. thd_low_code runs its deck through scripts/thd_bench.py.
- The comparator's rows at the five corners are judged in signoff/cmp_front.toml only, on the same
  extracted blocks, and no longer a second time in signoff/majolica.toml.

Work was added in the same round: the wake_load bench (a 1.39 us transient at five corners), a logic
bench of 272 searches instead of 70, the extracted cmp_front in every comparator run (about 20% slower),
and the configuration of cmp_front with its two planted faults.

## Cost of one run

`signoff sim` of one bench at one corner in the first round, with other runs on the machine at the same time:

| Bench | Runs in CI | CPU of one run, before | after |
|---|---|---|---|
| ac | 5 corners and 12 samples | 182 s (fast_hot) | 109 s (fast_hot) |
| comparator | 6 points and 30 samples, and 5 under its planted fault | 50 s (typ) | 39 s (typ) |
| thd | 5 | | 150 s (fast_hot) |
| wake | 5 | | 126 s (fast_hot), 148 s with the tone from enable |
| model | 5, and 5 under its planted fault | | 143 s (fast_hot) |

## With every block drawn

The clean-clone `.ci/run` of commit be653a9 passed in 2,197 s with 13,836 core-seconds (226.98 minutes
of user and 3.62 of system time, 8 cores, 8 signoff jobs), over the 11,000 budget. signoff's rows of
signoff/majolica.toml took 1,525 s of that and its three planted faults 105 s; cmp_front's two planted
faults took 222 s. The run before it, of commit 6bdf6f7, had stopped after signoff/majolica.toml on a
pending row that no longer failed, at 12,194 core-seconds. Since the run of 716d364 (11,092), every
whole-circuit bench simulates the extracted tail_dac, cgm_bias and ref_buffer as well, and the model bench
runs to its end at all five corners, where it had stopped early or failed at three of them. The planted
DAC fault no longer reruns the model bench (its drawing refuses the patched netlist).

The run folders give no CPU time a deck; their file times at typ, under 8 jobs, put one ac calibration
at about 186 s, the thd bench at 234 s, the wake bench at 274 s, the wake_load bench at 147 s (its first
calibration shared with the ac bench) and the model bench's own decks at 154 s, 96 s of it the comparator
offset deck. These are wall times beside seven other runs, not CPU times. No cut was made in this
round, and the budget stays open (signoff/pending, ci_time).


The clean-clone `.ci/run` of commit 22a2748, whose circuits are those of the landed run of 4b19272 with
one instance renamed, passed in 2,449 s with 15,199 core-seconds (249.40 minutes of user and 3.92 of
system time, 8 cores, 8 signoff jobs); signoff's rows of signoff/majolica.toml took 1,722 s of that. The
run did not record where the 1,363 core-seconds more than be653a9's went, and no cut was made.
