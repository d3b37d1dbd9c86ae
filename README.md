# majolica-biquad

majolica-biquad is a 40 MHz fourth-order Bessel gm-C lowpass for the baseband of a duty-cycled wideband
receiver, on IHP SG13G2 at 1.2 V. Two biquads are built from one integrator cell, a current-addition
triplet of sg13_lv NMOS pairs unbalanced n:1, 1:1 and 1:n, with NMOS cascodes, long-channel PMOS loads and
its own differential-difference common-mode feedback. The unbalanced pairs' common-source capacitance
places a pole-zero pair on the cascode pole, so the integrator's excess phase stays small and tracks
process, temperature and code. At every wake a successive-approximation search sets a shared 6-bit
tail-current DAC so that a replica of the same cell integrates a fraction of the reference for exactly one
period of the 32 MHz clock. A receiver that stores the code can hand it back at the next wake, and the
IP then only tracks it by one step, in about 0.6 us. The calibrated cutoff then follows from capacitor
ratios, a resistor ratio and the clock to within the cutoff row at the five corners and the 12 mismatch
samples at typ (results below), but not at three hot crossings of supply and passives (signoff/pending).

```
 VREF                              CLK  EN  RST_N  LOAD  CODE_IN[5:0]
   |                                 |    |    |      |     |
 +-v-----------+  VBN VBP VBC   +----v----v----v------v-----v-+
 | cgm_bias    |--------+------>|  cal_sar (SystemVerilog)    |--> DONE, CODE[5:0]
 | tail_dac    |<--CODE[5:0]----|  sync, settle, SAR or track |
 | ref_buffer  |        |       +--+------+------+-------^----+
 | ref_ladder  |        |          |      |       |      |
 +------+------+        |          |AEN   |REP_*  |CMP_* | CMP
        | VCM           v          v      v       v      |
 INP -->[ biquad 1 ]-->[ biquad 2 ]--> OUTP/OUTN  +-------+----+
 INN    f0 57.2 MHz    f0 64.1 MHz                | cmp_front, |
        Q 0.522        Q 0.806                    | strongarm  |
                                                  +-----^------+
                         +------------------------------+ REP_OUTP/N, VTP/VTN
                         | replica: gm_cell, C_R, offset period, reset and input switches
                         +--------------------------------------------------------------
```

## Calibration

During reset the replica's C_R is preset to -V_in from the input taps. The replica then integrates its
own offset for one period with its outputs crossed onto C_R, and the reference V_in for exactly one
period with its outputs straight, so the offset cancels. The cell's output conductance lets the preset
decay in the first period by about as much as it takes from the ramp in the second, so the calibrated
Gm does not follow the cell's gain to first order. cmp_front holds
V_thr on capacitors during reset and compares the replica's output with it through a gated preamplifier
and a StrongARM latch. The search starts at code 100000, and a comparator decision of 1 (too much Gm)
clears the bit under test.

| Quantity | Value |
|---|---|
| V_thr = VTP - VTN | 253 mV at VREF = 1.0 V, from identical rppd units |
| V_in = VIP - VIN | V_thr / 3 |
| Preset | C_R at -V_in during reset, so the ramp spans V_thr + V_in |
| C_R | 3.61 pF drawn, 4.07 pF with the caps to VSS, the cell, the switches and their dummies |
| Tail current | I_u (15 + code) into the tail diode, I_u = 1 uA, code 0 to 63, a 5.2:1 range |
| One step | five clock periods: two of reset, offset, reference, comparison |
| Wake | 2 periods of synchroniser, 16 of settling at the first trial code 32, 30 of search, DONE 1.48 us after EN |

### Wake from a loaded code

A duty-cycled receiver can store CODE after each calibration and hand it back at the next wake. With
LOAD high at the rise of EN, cal_sar applies CODE_IN with the analog enable, waits 13 periods for the
bias lines, and runs one integrate-and-compare step at CODE_IN. Too much Gm there gives CODE_IN - 1.
Otherwise a second step at CODE_IN + 1 gives CODE_IN where it finds too much Gm, and CODE_IN + 1
where it does not. When the cutoff has drifted by less than one step since the stored calibration,
the result is the code of the full search or one code apart from it: a stored code that is still right
can come back one code lower, as it did at slow_cold after a power-down of about 1 us, and DONE then
comes after one step, not two. The result saturates at 0 and 63. A larger drift moves
the code by one step a wake, and a full search (LOAD low) finds it again at once.

| Mode | LOAD at EN's rise | Sequence in clock periods | DONE after EN |
|---|---|---|---|
| Full search | low | 2 synchroniser, 16 settling at code 32, six steps of 5 | 48 periods, 1.48 us |
| Loaded code, one step | high | 2 synchroniser, 13 settling at CODE_IN, one step | 20 periods, 0.61 us |
| Loaded code, two steps | high | 2 synchroniser, 13 settling at CODE_IN, two steps | 25 periods, 0.76 us |

The rows load_wake_time, load_wake_code and load_wake_function hold the wake from the code above the
calibrated one at every corner: the output must be settled within 1% at 40 MHz within 0.8 us of EN, the
code must come back to the calibrated one, and the gain at 40 MHz must meet the function row's limits.
The benches' DONE times count from EN to the rising clock edge that sets DONE.

## Results

The ac bench is a command bench of two decks on one mismatch sample. The first wakes the circuit with
cal_sar in d_cosim and stops after DONE, and the second runs AC and noise at the code that cal_sar found.
The table below is from the last signoff run that was written into this file. Its last column names
the netlists of each figure: the drawn blocks (gm_cell in every filter slot and the replica, ref_ladder,
strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer) are simulated from their extraction, and the
other blocks (the replica's switches and capacitors, the filter's capacitors, the phase drivers and the
kit's logic cells) from their schematics. The table says "met" where signoff's own status says "met on
the schematic", which means only that the whole circuit has no layout of its own.

<!-- results: generated by scripts/datasheet.py, do not edit by hand -->
Figures from signoff run signoff/majolica.toml in .ci/run on a clean clone of commit be653a9.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Bench | Netlists |
|---|---|---|---|---|---|---|---|---|---|
| cutoff | at least 37.6, at most 42.4 | 39.231 | MHz | typ | 39.231 | 40.765 | met | ac | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| cutoff_mismatch | at least 37.6, at most 42.4 | 38.03 | MHz | typ sample 6 | 38.03 | 40.559 | met | ac | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| cutoff_uncalibrated | no limit | 47.362 | MHz | typ | 35.337 | 64.732 | measured (stretch) | ac | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| group_delay | at most 5 | 4.0698 | % | fast_hot | 1.4967 | 4.0698 | met | ac | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| thd | at most -40 | -44.455 | dB | fast_cold | -51.274 | -44.455 | met | thd | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| noise | at most 50 | 23.477 | nV/rtHz | fast_hot | 17.136 | 23.477 | met (stretch) | ac | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| wake_time | at most 2 | 1.575 | us | fast_hot | 1.4813 | 1.575 | met | wake | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| function_typ | at least -3.45, at most -2.65 | -3.142 | dB | typ | -3.142 | -3.142 | met | wake | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| function | at least -3.45, at most -2.65 | -2.8609 | dB | fast_cold | -3.142 | -2.8609 | met | wake | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| replica_swing | at least 200 | 249.69 | mV | slow_cold | 249.69 | 262.99 | met | wake | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| active_current | at most 3 | 2.5845 | mA | typ | 2.5845 | 2.5845 | met | wake | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| powerdown_current | at most 2 | 1.4459 | uA | fast_cold temp=85 | 1.4459 | 1.4459 | met | powerdown | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| cm_phase_margin | at least 50 | 56.791 | deg | fast_cold | 56.791 | 67.955 | met | cmfb | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| startup | at most 0.4 | 0.36371 | us | slow_hot | 0.29872 | 0.36371 | met | startup | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| comparator_offset | at most 1 | 0.71432 | mV | typ, sigma of 30 samples | 0.71432 | 0.71432 | met | comparator | extracted ref_ladder, cmp_front, strongarm and ref_buffer |
| model_agreement | at most 3 | 2.7552 | % | slow_cold | 0.11307 | 2.7552 | met | model | Verilog-A model |
| model_fit | at most 1 | 0.8416 | % | slow_cold | 0.28258 | 0.8416 | met | model | Verilog-A model |
| logic_bench | at most 0 | 0 |  | typ | 0 | 0 | met | logic | RTL in Icarus, and ngspice with the model |
| logic_reset | at most 0 | 0 |  | typ | 0 | 0 | met | logic | RTL in Icarus, and ngspice with the model |
| flow_violations | at most 0 | 0 |  | typ | 0 | 0 | met | flow | routed layout of the logic |
| flow_setup_slack | at least 0 | 8.8961 | ns | typ | 8.8961 | 8.8961 | met | flow | routed layout of the logic |
| flow_hold_slack | at least 0 | 0.1321 | ns | typ | 0.1321 | 0.1321 | met | flow | routed layout of the logic |
| calibrated_code | at least 4, at most 59 | 8 |  | fast_cold | 8 | 42 | met | wake | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| active_current_corners | no limit | 2.5845 | mA | typ | 1.8014 | 3.939 | measured (stretch) | wake | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| replica_cm_phase_margin | at least 50 | 59.825 | deg | fast_cold | 59.825 | 71.242 | met | cmfb | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| ref_buffer_phase_margin | at least 50 | 77.614 | deg | fast_hot | 77.614 | 81.745 | met | ref_buffer_loop | extracted ref_ladder and ref_buffer |
| bias_startup | at most 0.4 | 0.065787 | us | slow_cold | 0.047613 | 0.065787 | met | bias_startup | extracted cgm_bias |
| reset_residue | at most 1 | 0.34105 | mV | fast_hot | 0.094 | 0.34105 | met | reset_residue | extracted gm_cell, ref_ladder, tail_dac and ref_buffer |
| comparator_offset_fast_hot | at most 1 | 0.076 | mV | fast_cold temp=85 vdd=1.32 | 0.076 | 0.076 | met | comparator | extracted ref_ladder, cmp_front, strongarm and ref_buffer |
| comparator_memory_fast_hot | at most 0.3 | 0.0295 | mV | fast_cold temp=85 vdd=1.32 | 0.0295 | 0.0295 | met | comparator | extracted ref_ladder, cmp_front, strongarm and ref_buffer |
| cutoff_centre | at least 39.8, at most 40.2 | 39.231 | MHz | typ | 39.231 | 39.231 | missed | ac | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| cutoff_corner_spread | at least 39.2, at most 40.8 | 39.231 | MHz | typ | 39.231 | 40.765 | met | ac | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| cell_phase_spread | at most 0.2 | 3.342 | deg | slow_cold | 1.006 | 3.342 | missed | cell | extracted gm_cell |
| cell_gain | at least 34 | 25.39 | dB | fast_hot | 25.39 | 45.616 | missed | cell | extracted gm_cell |
| thd_lowest_code | at most -40 | -40.542 | dB | fast_cold | -44.154 | -40.542 | met | thd_low_code | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| model_filter_agreement | at most 2 | 1.5821 | % | slow_hot | 0.11307 | 1.5821 | met | model | Verilog-A model |
| model_replica_agreement | at most 2 | 1.7812 | % | fast_hot | 0.309 | 1.7812 | met | model | Verilog-A model |
| load_wake_time | at most 0.8 | 0.725 | us | slow_cold | 0.675 | 0.725 | met | wake_load | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| load_wake_code | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met | wake_load | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
| load_wake_function | at least -3.45, at most -2.65 | -2.8597 | dB | fast_cold | -3.1428 | -2.8597 | met | wake_load | extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer |
<!-- end of results -->

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | analog in | differential input, common mode 0.70 V |
| OUTP, OUTN | analog out | differential output, common mode 0.70 V, drives one gm_cell input |
| VREF | analog in | 1.0 V reference, source resistance 0 to 1 kOhm; ref_buffer draws no DC current from it while EN is high |
| CLK | digital in | 32 MHz reference clock |
| EN | digital in | enable; low powers every analog block down at once |
| RST_N | digital in | asynchronous reset of the calibration logic, active low |
| LOAD | digital in | high at the rise of EN to wake from CODE_IN with one or two tracking steps, low for the full search; passes EN's synchroniser and is ignored until the next wake |
| CODE_IN[5:0] | digital in | code of an earlier calibration, read at the clock edge where the analog blocks are enabled; hold it while EN is high |
| DONE | digital out | calibration finished, the code is held until EN falls |
| CODE[5:0] | digital out | calibrated DAC code |
| VDD, VSS | supply | 1.14 to 1.32 V |

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Icarus Verilog, OpenVAF, KLayout with its
Python module (`$PYTHON_EXE`, or `python3` when it is not set), Magic, netgen, OpenROAD, Yosys with its
slang frontend, OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Python 3 with pip,
and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` means
that the IP is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

Install the Python packages (numpy, scipy, pytest, gdstk and matplotlib, and gdstk for the KLayout
Python), build the calibration logic, the Verilog-A models and the drawn gm_cell, then wake and calibrate
the whole circuit at the typical corner and print the calibrated code, the wake time, the gain at 40 MHz
and the supply current:

```
make wake
```

The run goes into build/signoff/majolica.sim.wake/. `make setup` installs the packages alone.

Run the unit tests of the measurement code:

```
make test
```

`bash .ci/run` installs the packages, builds the logic, runs `signoff run` on every configuration in
`signoff/`, prints `signoff/pending` and runs the tests. On a clean clone of commit 0c5f7b7 with 8 cores it
took 1393 s and 9,492 core-seconds (user plus system time), and on one of commit 220fe83, which draws
the same layouts and runs the same benches, 1650 s and 11,377 core-seconds (1600 s and 11,092 on
716d364), against the 11,000 that keep it within 120 minutes on 2 cores. Both ran 8 signoff jobs (doc/notes/ci_time.md, signoff/pending). `make datasheet RUN="..." RUN_DIR=...` writes
the results table above and the tables of doc/datasheet.md from one signoff out folder (RUN_DIR,
build/signoff/majolica by default), and RUN names that run in both. `make datasheet-figures RUN="..."
RUN_DIR=...` draws the curves of doc/datasheet.md from the same folder, with the level sweep from
`LEVEL_SWEEP` (build/level_sweep/level_sweep.csv), or without it when `FIGURE_FLAGS=--skip-level-sweep`
is given.

## Status

gm_cell is drawn by `scripts/draw_gm_cell.py` (`make layout`, into build/gds/) and signed off as a drawn
block in `signoff/gm_cell.toml`: KLayout DRC, Magic extraction, netgen LVS and the common-mode margin of
the extracted cell at the five corners. doc/gm_cell_layout.png shows it, drawn by `scripts/layout_png.py`.
Every filter slot and the replica simulate the drawn cell: `make layout` extracts it with
`signoff extract` and merges its parallel fingers (`scripts/merge_fingers.py`), and
`signoff/majolica.toml` gives that netlist to signoff as the cell's extracted netlist. Every
whole-circuit figure therefore comes from the extracted gm_cell with the schematics of the other blocks.
ref_ladder is drawn by `scripts/draw_ref_ladder.py` (`make layout`) with its 12 tap units in common centroid, and signed off in `signoff/ref_ladder.toml`: KLayout DRC, LVS, extraction with wiring resistance, and the tap ratio under mismatch at the five corners (doc/notes/ref_ladder_layout.md). Its extracted netlist, with the wiring resistance, stands in every whole-circuit bench too.
strongarm is drawn by `scripts/draw_strongarm.py` (`make layout`) with its pairs as cross-coupled quads and the kit's standard cells placed from the kit's GDS, and signed off in `signoff/strongarm.toml` on its decision time at the five corners (doc/notes/strongarm_layout.md, doc/strongarm_layout.png). Its extracted netlist stands in every whole-circuit bench and the comparator bench.
cmp_front is drawn by `scripts/draw_cmp_front.py` (`make layout`) with its pairs in quads, its loads as mirrored rppd units, its switches and hold capacitors mirrored about the axis and the kit's standard cells placed from the kit's GDS, and signed off in `signoff/cmp_front.toml` on the systematic offset and memory of the extracted comparator at the five corners (doc/notes/cmp_front_layout.md, doc/cmp_front_layout.png). Its extracted netlist stands in every whole-circuit bench and the comparator bench.
tail_dac is drawn by `scripts/draw_tail_dac.py` (`make layout`) with the 78 unit sources of the offset and the six bits in one common-centroid array inside a ring of dummies, each unit's cascode beside it, and signed off in `signoff/tail_dac.toml` on its worst differential nonlinearity over the 64 codes at the five corners (doc/notes/tail_dac_layout.md, doc/tail_dac_layout.png).
cgm_bias is drawn by `scripts/draw_cgm_bias.py` (`make layout`) with its 1:4 pair in common centroid between dummies and its bent rppd beside it, and signed off in `signoff/cgm_bias.toml` on its start-up time from the dead state and from either rail at the five corners (doc/notes/cgm_bias_layout.md, doc/cgm_bias_layout.png).
The extracted netlists of both, with their parallel fingers merged (`scripts/merge_fingers.py`), stand in every whole-circuit bench.
ref_buffer is drawn by `scripts/draw_ref_buffer.py` (`make layout`) with its pair as a quad, its mirror and degeneration resistors in common centroid between dummies and its Miller capacitor above the pass device, and signed off in `signoff/ref_buffer.toml` on its loop's phase margin with the drawn ladder at the five corners (doc/notes/ref_buffer_layout.md, doc/ref_buffer_layout.png). Its extracted netlist stands in every whole-circuit bench and the comparator bench.
signoff labels the whole-circuit figures "on the schematic" because the whole circuit has no layout of its
own: the 20 fF node estimates in cells/biquad.sp stand for the wires between cells, which are not drawn.
`signoff/pending` lists every row that is still missed, with its reason.

## Model

The behavioural model is Verilog-A in model/, compiled by OpenVAF (`make model`). gm_cell_model is the
integrator cell. Its differential output current is an odd polynomial of the input to seventh order, with
cross terms of the input and the output swing, and its output conductance an odd polynomial of the output
to fifth order. Each polynomial runs on along its tangent beyond the span where it was fitted, so that it
cannot turn back and give the cell a false operating point. Its transconductance against
frequency is Gm (1 + t_a s + t_b2 s^2) / (1 + t_p s), which holds the excess phase and the rise in
magnitude that the cell's lead capacitors give near 100 MHz. Its input admittance is
C_in s + k_in s^2 / (1 + t_k s), whose second term is the negative input conductance of the loaded
pairs, and it has an output capacitance and a common-mode loop. Every coefficient is a quadratic (or a
line) in the tail current (15 + code) / 47 against code 32, so Gm follows the code through the DAC's own
law. comparator_model is a threshold with its offset. model/replica.sp is the model cell with the
replica's kit capacitors and ideal switches of the measured on-resistance and capacitance, and
model/filter_cell.sp puts the model cell at a fixed code into the filter's own netlists.

The model bench (`scripts/model_bench.py`, the bench `model`) takes every parameter from its own runs
at the corner. The cell deck (benches/model_cell.sp) sweeps the extracted cell's transfer and output
characteristic over +-300 mV at 16 codes from 4 to 59, on both sides of every step of bit 3, and its
admittances from 1 to 200 MHz, and the output characteristic once more with the reference's V_in at the
input for the cross terms. The comparator bench's deck gives the offset. The polynomials are fitted
minimax, each run in its own full scale, and the largest error is model_fit. Their slopes keep one sign
at every code from 0 to 63, the transfer's points up to 100 mV are held within 1% of their own current,
and the transfer's polynomial ends at the knee (0.20 to 0.30 V) that fits best. The model is then
calibrated through cal_sar in d_cosim against the kit's ladder, its filter is swept in AC at the code
that it finds, and its cutoff is compared with that of the transistors, calibrated up to DONE in the same
bench (model_agreement). `make level-sweep` runs the model filter alone from 100 to 300 mVpp at 4 MHz and
36 MHz at the four corners (doc/notes/level_sweep.md).

## Logic

The logic bench (`scripts/logic_bench.py`) compiles cal_sar from logic/ in its run folder and runs it
in d_cosim around the model replica and the model comparator. A short deck first reads the replica's
integrated voltage at every code, and the bench then sets the replica's input level of each search so
that the threshold lies midway between the expected code and the next one. The 70 searches find every
code at least once, and include a 20 ns EN pulse, RST_N low and EN falling in the comparison during a
search, and the clock stopped in the wait and after DONE. The checker counts each wrong code, each DONE
that does not rise at the 48th rising clock edge after the release, and each output that changes when it
must hold or is not cleared within 2 ns of the clear. The Icarus reset test (logic/tb/cal_sar_reset_tb.sv)
counts the unknown output bits after resets at eight phases of the clock, with EN low and with EN high.
The bench takes about 25 s.

cal_sar is placed and routed on sg13g2_stdcell by OpenROAD-flow-scripts from `$FLOW_HOME`
(logic/flow/, `scripts/flow_bench.py`, the bench `flow`). The flow repairs the slow and fast corners
together, and the routed layout is then timed again at both with the parasitics from OpenRCX and a 5%
derate. The bench prints the router's DRC violations plus the antenna violations, and the worst setup
and hold slack. `make flow` runs it into build/flow in about 80 s on two cores. The flow stops at its
finish stage. Its own LVS (`make lvs`) is not run, because on this platform as installed it compares
nothing and only writes "LVS not supported on this platform". Its KLayout DRC is not run either.

## Studies

Seven studies are too long for CI. `make crossings` runs the short benches, the ac bench and the wake bench at the
crossings of the supply, temperature and passive ranges (studies/crossings.toml), and `make matching`
calibrates 12 mismatch samples at slow_hot, fast_cold and fast_hot. `make level-sweep` sweeps the model's
input level, and `make gain-sweep` divides the model cell's gain in steps and records the cutoff that
calibration would reach. `make load-paths` wakes from the calibrated code and the one below it, so that
both tracking steps run, at the five corners, `make thd-same-code` sweeps the model's input level at
the code that the transistors calibrate to, beside the thd bench, and `make vref-source` runs the ac, wake, thd and startup
benches at typ and slow_hot with 0 and 1 kOhm at VREF (studies/vref_source.toml). Their results go into
doc/notes/corner_crossings.md, doc/notes/matching_corners.md, doc/notes/level_sweep.md,
doc/notes/droop_against_loss.md, doc/notes/load_mode.md and doc/notes/vcm_source_resistance.md.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; biquad, filter, replica and core are parent netlists |
| model/ | Verilog-A models of the cell and the comparator, the replica model and the filter's model cell |
| studies/ | configurations of the studies that CI does not run |
| logic/ | cal_sar in SystemVerilog, its d_cosim wrapper, the reset testbench in logic/tb/ and the OpenROAD flow in logic/flow/ |
| benches/ | ngspice testbenches that `signoff` runs |
| scripts/ | measurement code, post scripts of the benches, the ac command bench and the layout script |
| signoff/ | sign-off configuration, the locked rows and the list of open items |
| doc/ | design review table and notes on design failures |
| tests/ | pytest tests of the measurement code, and the planted faults in tests/faults/ |
