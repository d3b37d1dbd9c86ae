Design review
=============

The plan was reviewed before design work. Concrete cases were worked through it by hand calculation,
and only faults that a failing case showed were kept. Entries 1 to 11 come from the first review and
entry 12 from a second one. The table keeps each fault with its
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
