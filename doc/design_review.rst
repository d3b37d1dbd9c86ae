Design review
=============

The plan was reviewed before design work. Concrete cases were worked through it by hand calculation,
and only faults that a failing case showed were kept. Entries 1 to 11 come from the first review and
entry 12 from a second one. Entries 13 to 17 come from a review of the work that followed the first
transistor run, entries 18 to 27 from the findings of that run itself, entry 28 from a later mismatch run, and
entries 29 to 37 from a review of the landed design after the drawn cell, and entry 38 from a later crossing run. The table keeps each fault with its
failing case, its severity, the fix that the design carries, and the signoff row or bench that covers it.
Rows are named as in ``signoff/majolica.toml`` and ``signoff/majolica.limits.toml``. A row that is still
open stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 16 + code DAC centred near code 30 needed 96 units at slow_hot and stopped at 79, for a 35.2 MHz
       cutoff.
     - serious
     - Constant-gm bias, so only the R·C spread is trimmed. I_tail = I_u (24 + code) gives 3.6:1 with the
       typical code near the geometric centre.
     - ``calibrated_code`` (4 to 59 at every corner, wake bench), ``cutoff``
   * - 2
     - The replica's own input offset adds to the reference input, 1.2% of cutoff per millivolt.
     - serious
     - The replica integrates its own offset with the outputs crossed for one period before the reference
       period. w_R T = 6 and V_in = 42 mV.
     - ``cutoff_mismatch`` (12 samples)
   * - 3
     - An excess-phase spread of +-0.5 degrees at 30 to 110 MHz is worth +-2.4% of cutoff.
     - serious
     - Pole-zero compensation of the cascode pole by the unbalanced pairs' common-source capacitance. The
       spread is held within +-0.2 degrees of the typical value.
     - ``cell_phase_spread`` and ``cell_gain`` (cell bench, codes 0, 32, 63)
   * - 4
     - A differential-difference StrongARM moved its trip point by 2% for a 3 mV common-mode difference.
     - serious
     - cmp_front subtracts V_thr on capacitors ahead of a single-pair StrongARM.
     - ``comparator_offset`` (through cmp_front at the real operating point)
   * - 5
     - Comparator kickback of about 100 fC sagged bare ladder taps during the decision.
     - serious
     - Every ladder tap is decoupled by cap_cmim and is connected to cmp_front only during reset.
     - ``comparator_offset`` (driven from the ladder and replica impedances)
   * - 6
     - At slow_cold an NMOS switch near VCM is off and a PMOS has 30 mV of overdrive, so the reset leaves a
       residue of several millivolts.
     - serious
     - Switches sized at slow_cold and 1.14 V for 2 kOhm or less, and a two-period reset.
     - ``reset_residue`` (reset_residue bench), wake bench at slow_cold
   * - 7
     - AEN came from the synchroniser, so the filter stayed on at 2.7 mA with the clock stopped, and a short
       EN pulse gave a wrong code with DONE.
     - serious
     - AEN = EN AND the synchronised enable. EN low clears the synchroniser, the counter and the search
       register at once.
     - ``powerdown_current`` (clock stopped one period after EN falls), logic bench (pending)
   * - 8
     - Powering the replica down at DONE clamped the shared bias lines of the filter.
     - serious
     - The replica stays on until EN falls. A cell's EN acts only on its own nodes and tail_dac alone clamps
       the shared lines.
     - ``wake_time`` and ``function`` (settling after DONE)
   * - 9
     - The replica outputs had no common-mode capacitance, so its CM loop lost its dominant pole.
     - moderate
     - cap_cmim to VSS on the replica outputs, in the ratio of a filter node (see case 12).
     - ``cm_phase_margin`` (cmfb bench, replica included)
   * - 10
     - A bench bias source of 1 MOhm on the IBIAS pin added 1.32 uA in power-down.
     - moderate
     - The constant-gm bias removes the IBIAS pin.
     - ``powerdown_current``
   * - 11
     - About 24 calibrated transients of 3 minutes each could exceed the CI budget.
     - moderate
     - One calibrated run is timed first and the benches are shaped to it.
     - ``.ci/run`` prints its duration
   * - 12
     - With the replica's CM capacitors on the C_R side, the cell outputs are nearly unloaded whenever both
       crossing switches are open (comparison, after DONE), and a 55 degree loop falls to 27 degrees. With
       them at the cell, their charge reverses when the outputs uncross and leaves 18% of the offset, a
       3.8% cutoff error for 9 mV.
     - serious
     - The 0.5 pF CM capacitors sit on the C_R side, where they never change sides. Whenever neither the
       offset nor the integrate switches are closed, the cell outputs move onto a dummy load of two equal
       capacitors, so the cell sees the same load in every state.
     - ``replica_cm_phase_margin`` (cmfb bench, replica in the reset, offset, integrate and hold states),
       ``cutoff_mismatch``
   * - 13
     - Every configuration includes the locked limits file of its own name, and the only one was of kind
       models, so a configuration of kind analog for the drawn cell would fail its lock item.
     - serious
     - A locked ``gm_cell.limits.toml`` of kind analog holds the four corners and the common-mode margin of
       the extracted cell.
     - lock item of ``signoff/majolica.toml`` and ``signoff/gm_cell.toml``
   * - 14
     - Once gm_cell is drawn, every bench simulates its extracted netlist, so a fault planted in its
       schematic moves no row and only LVS sees it.
     - moderate
     - Circuit faults are planted in blocks that stay schematic.
     - faults check of ``signoff/majolica.toml``
   * - 15
     - A longer cell with stacked tails loses Gm per current, slow_cold already needed 75 of 83 DAC units,
       and the mismatch samples spread the code by -7% to +17% of tail current.
     - serious
     - The DAC is re-ranged for the corners, 3 sigma of the code spread and the resized cell together, and
       the bias chain's mismatch is reduced.
     - ``calibrated_code``, ``make matching``
   * - 16
     - With the cutoff sigma at 2.3 times the cell's Gm sigma, corners at +-3% and 3 sigma of mismatch
       reach 7%, and cutoff_mismatch runs at typ only.
     - serious
     - The budget is a corner residue of +-2% and 3 sigma of +-3.9%, which needs a cell Gm sigma of 0.5% or
       less.
     - ``cutoff_mismatch``, ``make matching`` at slow_cold and fast_cold
   * - 17
     - About 32 whole-circuit transients of 4 to 5 minutes fill most of the 240 core-minutes of CI before
       the extracted cell slows them.
     - moderate
     - Calibration decks end just after DONE, and one extracted whole-circuit run is timed before the
       benches are shaped.
     - ``.ci/run`` prints its duration
   * - 18
     - The 3 um by 0.2 um unbalanced devices gave a cell Gm sigma of 1.43%, and each damping cell sets its
       section's Q against its own integrators, which the calibration cannot see. One of 12 samples
       calibrated to 36.5 MHz.
     - serious
     - Longer unbalanced devices and stacked tails bring the cell to 0.5% or less, with the ratio and the
       tail split swept again for HD3.
     - ``cutoff_mismatch`` (12 samples, schematic)
   * - 19
     - The ac bench's own search, restarting from an operating point every step, found 51 at slow_hot where
       cal_sar found 48, because the comparator trips at least 2.3 mV higher from an operating point than
       in a running search.
     - serious
     - The ac bench runs cal_sar in d_cosim up to DONE and then AC and noise at its code on the same
       sample.
     - ``cutoff``, ``cutoff_mismatch``, ``group_delay``, ``noise`` (ac bench)
   * - 20
     - The calibrated code spread by 3.2 codes sigma across mismatch at typ, mostly from the bias chain,
       and slow_cold sat near the top of the DAC.
     - serious
     - The bias chain's devices are enlarged, the tail diode is stacked like the cell's tails and the DAC is
       re-ranged.
     - ``calibrated_code``, ``make matching``
   * - 21
     - The typical cutoff sat at 38.6 MHz, 3.5% low, which left 2.6% to the lower limit for mismatch.
     - moderate
     - The filter capacitors are recomputed for the drawn cell's extracted input and output capacitance and
       trimmed so that typ calibrates within 0.5% of 40.0 MHz. The corners stay within 6%, and slow_hot
       sits 5.8% high, outside the 2% aim (``signoff/pending``).
     - ``cutoff``, ``cutoff_centre``, ``cutoff_corner_spread``
   * - 22
     - At ff, 1.14 V and 85 C, VBC fell to 0.77 V and the centre pair left saturation, so the cell gain fell
       to 23.4 dB and its phase deviation rose to 3.4 degrees.
     - serious
     - VBC comes from a copy of the cascode on a narrow bottom diode, whose VGS rises when hot, so the centre
       pair keeps at least 75 mV. The outer pairs share VGS(outer) - VDSAT(outer) - VDSAT(cascode) with
       the cascodes, which no VBC changes (doc/notes/cascode_bias.md).
     - ``make crossings`` (cell bench at fast_hot_low), open item ``crossing_fast_hot_cell``
   * - 23
     - A symmetric comparator read 1.7 mV of systematic offset at typ and 4.6 mV at ff, 1.14 V and 85 C,
       which the replica's offset period does not cancel.
     - serious
     - The asymmetry in cmp_front and the StrongARM is removed.
     - ``comparator_systematic_offset``, ``comparator_offset_fast_hot``
   * - 24
     - The cell and cmfb benches fed tail_dac from an ideal 10 uA, so their corner figures were taken at a
       current that cgm_bias does not give, and the start-up row held code 32 while cal_sar holds code 0
       through the settling wait.
     - moderate
     - Both benches take their bias from cgm_bias, and the startup bench starts two more copies at code 0.
       These copies were removed again, because cal_sar loads code 32 at the clock edge where AEN rises.
     - ``cell_gain``, ``cell_phase_spread``, ``cm_phase_margin``, ``startup``
   * - 25
     - The cmfb bench carried its own node capacitors, 0.4 pF to VSS where the filter has 0.871 pF, and did
       not test biquad 2. With the filter's own capacitors, node 1 of biquad 2 read 48.7 degrees at
       fast_cold, code 63.
     - serious
     - The bench loads every filter node from the filter's own capacitor parameters, and the capacitance to
       VSS of the first node of each biquad is raised.
     - ``cm_phase_margin`` (all four filter nodes and the replica)
   * - 26
     - The active current was 2.76 mA at typ against 3 mA, with a larger cell to come.
     - moderate
     - The resized cell keeps the current at 2.85 mA or less at typ, and the current is reported at every
       corner.
     - ``active_current``, ``active_current_corners``
   * - 27
     - The crossing run and the matching study used configurations under build/, which a clone does not
       have.
     - moderate
     - Both are make targets with configurations outside signoff/, and their results go into their notes.
     - ``make crossings``, ``make matching``
   * - 28
     - Two of 12 mismatch samples at typ calibrated to code 32 (46.8 and 46.4 MHz). cal_sar held code 0
       through the settling wait and loaded code 32 as the search began, so the bias was still stepping
       and the replica's first reference integral came out low (235.5 mV against a 250 mV threshold).
     - serious
     - cal_sar applies code 32 at the clock edge where the analog enable rises, so the whole wait settles
       the bias at the first trial code (doc/notes/stuck_at_mid_code.md).
     - ``cutoff_mismatch`` (12 samples)
   * - 29
     - The replica loses about w_R T/(2A) of its swing at V_thr/V_in = 6, so the calibrated cutoff follows
       the cell's gain: 44.4, 41.96, 39.13 and 39.11 MHz at 23.2, 29.7, 35.9 and 45 dB. Droop and the
       filter's own loss cancel only near V_thr/V_in = 2.5.
     - serious
     - V_thr/V_in is 3, since a ratio of 2 compressed the triplet's Gm. C_R is preset to -V_in from the
       input taps, so the preset's decay in the offset period cancels the ramp's loss in the reference
       period to first order, and C_R is 4.07 pF in all. The five corners calibrate within 39.29 to
       40.82 MHz, where the hot corners sat 4 to 6% above typ before; the rest is one DAC step. The
       filter trim of 1.0695 scales that span into the +-2% window: 39.23 to 40.77 MHz
       (doc/notes/droop_against_loss.md, Preset of C_R and Trim for the corner window).
     - ``cutoff``, ``cutoff_corner_spread`` at five corners, ``reset_residue`` against the preset,
       ``make gain-sweep`` at typ (39.58 to 40.24 MHz from 22.6 to 52.7 dB), open item ``cutoff_centre``
   * - 30
     - At ff, 1.14 V, 85 C the outer pairs run in the linear region whatever VBC is. The cell's gain falls
       to 23.2 dB, its excess phase leaves the typical profile by 6.1 degrees, the filter calibrates to
       44.4 MHz and its group delay rises by 9.4%. No locked corner held it.
     - serious
     - The corner fast_hot is locked, and every row now runs there. The cascodes are three times as wide
       (117 um), so the outer pairs keep most of their drain voltage at fast_hot and the cascodes, in weak
       inversion, take the shortfall. The group delay there fell from 9.05% to 3.97% with the drawn cell;
       denser outer devices and a larger outer share of the tail were tried and fell short
       (doc/notes/fast_hot_corner.md, Attempts at the group delay).
     - every row at ``fast_hot``; ``cell_gain`` and ``cell_phase_spread`` are open
   * - 31
     - slow_hot sits 0.44 MHz below 42.4 MHz with a mismatch sigma near 0.5 MHz, and Q is predistorted for
       one gain, so 5 of 12 fast_cold samples exceed 5% of group delay.
     - moderate
     - With C_R preset to -V_in the hot corners no longer calibrate high, and ``make matching`` at
       slow_hot, fast_cold and fast_hot meets the cutoff and group-delay limits on all 36 samples
       (38.61 to 41.46 MHz, at most 4.69%; doc/notes/matching_corners.md). Q is still predistorted for one
       gain, and the group delay reaches 4.07% at fast_hot against the 4% asked.
     - ``make matching``, ``cutoff_mismatch``, open item ``q_over_gain_range``
   * - 32
     - The wake bench's DC input gives an output level that no code moves, so ``wake_time`` is DONE's clock
       count and the settling after the last code step is never seen.
     - moderate
     - The wake bench applies a 40 MHz tone from the start and takes the output as settled after the last
       period whose phasor differs from the final one by more than 1% (doc/notes/wake_settling.md).
     - ``wake_time``, ``function``
   * - 33
     - At fast_cold the model's replica integrates 3.5% more than the transistors' while its filter runs
       fast by about as much at the same code, so ``model_agreement`` hides two errors, and the model's
       THD (-36.3 dB) disagrees with the transistors' (-43.3 dB).
     - moderate
     - The model bench prints the filter's and the replica's errors at the transistors' codes, and rows hold
       each within 2%. The model's replica takes the capacitance of its closed switches and of the preset
       network from the transistors, and both replicas are read at the same event, so the filter reads
       0.11% to 1.59% and the replica 0.31% to 1.78% over the five corners, and the whole 0.11% to 2.76%
       (doc/notes/model_agreement.md). THD at the same code was compared before the cascodes were widened
       and differs by up to 6 dB (doc/notes/level_sweep.md).
     - ``model_agreement``, ``model_filter_agreement`` and ``model_replica_agreement``, open item
       ``model_thd_fast_cold``
   * - 34
     - ref_ladder's top segment was trimmed with the benches' 1 kOhm in series with VREF, and the string
       drew about 70 uA through it. From an ideal source VCM rose from 0.700 V to 0.753 V, and the wake
       bench at slow_hot calibrated higher and read a gain at 40 MHz above the ``function`` row's limit.
     - serious
     - ref_buffer copies VREF onto the top of the string and supplies its current from VDD, and the top
       segment is trimmed for no source resistance. VREF is specified from 0 to 1 kOhm
       (doc/notes/vcm_source_resistance.md).
     - ``ref_buffer_phase_margin``, ``make vref-source`` (whole-circuit rows at 0 and 1 kOhm)
   * - 35
     - Statements that the files did not support: an open item tied the fast, hot failure to VBC at
       0.77 V, a note called slow_cold the highest-code corner, the README's table called figures of the
       extracted gm_cell "met on the schematic", and ``make test`` lacked the packages that only
       ``make wake`` installed.
     - minor
     - The open items name the outer pairs' headroom, the note names slow_hot, the README's table drops
       signoff's "on the schematic" and names the netlists of each figure, and ``make test`` installs the
       packages first.
     - README results table, ``make test`` on a fresh machine
   * - 36
     - The thd bench runs only at the code that each corner calibrates to without mismatch, while the
       fast corners calibrate lowest and mismatch moves the code by about 3 codes sigma. The model read
       -36.3 dB at fast_cold and code 5.
     - moderate
     - benches/thd_low_code.sp forces code 4, the lowest that ``calibrated_code`` allows, from bench
       sources, and the transistors read -40.50 dB at fast_cold (doc/notes/thd_lowest_code.md).
     - ``thd_lowest_code`` at fast_cold and fast_hot
   * - 37
     - cgm_bias's start-up kick node rises to 1.50 V for about 11 ns at fast_cold with a 1.32 V supply.
     - moderate
     - The kick's gate is held at VDD by a weak always-on PMOS and pulled down by XMN4 once VBN rises, so
       no node of the kick floats; the bias_startup bench prints the highest node above VDD and the lowest
       below VSS during start-up, and the start-up takes 0.30 to 0.36 us from each starting state
       (doc/notes/kick_overshoot.md). IREF still dips below VSS into the bench's diode (open item
       ``iref_undershoot``).
     - ``node_over_vdd`` and ``node_under_vss`` of signoff/cgm_bias.toml, ``startup``
   * - 38
     - Calibrated cutoff 37.28 MHz at ss, 1.32 V, 85 C and 42.60 MHz at ff, 1.14 V, 85 C, slow passives.
       VBC follows the supply.
     - minor
     - None landed. Three attempts failed other rows (open items).
     - ``make crossings``
   * - 39
     - Two instances in core shared the name XSA, the SMP driver and the StrongARM latch.
     - minor
     - The latch is now XLATCH; a test reads every subcircuit under cells/ and fails on a repeated
       instance name.
     - tests/test_instance_names.py
