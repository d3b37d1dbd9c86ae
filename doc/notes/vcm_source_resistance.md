# VCM and the source resistance at VREF

ref_ladder's rppd string gives VCM and the four calibration taps as fixed fractions of the voltage at its
top. ref_buffer (cells/ref_buffer.sp) copies VREF onto that top and supplies the string's current from
VDD through a PMOS pass device. While EN is high, the VREF pin then carries only the gate leakage of the
buffer's input pair, so VCM and the taps do not depend on the reference's source resistance. The pin
tables give VREF as 1.0 V from 0 to 1 kOhm, the range that `make vref-source` runs.

| Part | Devices | Purpose |
|---|---|---|
| error amplifier | NMOS pair 4u/2u with rppd degeneration, PMOS mirror 64u/1u, rppd tail of about 20 uA at typ | compares VREF with the top of the string |
| pass device | PMOS 128u/0.13u | carries the string's 66 to 79 uA with 0.14 V across it at a 1.14 V supply |
| compensation | 1 pF cap_cmim from the pass gate to the top of the string | Miller, 78 to 82 degrees |
| power-down | PMOS from the pass gate to VDD, PMOS switch from the top of the string to VREF | turns the pass device off and leaves the taps at VREF, as before the buffer |

The input pair is NMOS because its gates sit at 1.0 V with 1.14 V of supply. The mirror runs at the
current density of the pass device, so the pass gate sits near the mirror's diode and little systematic
offset is left at the low supply. The feedback input (FB) is a port of its own, so the loop bench can
break the loop at a gate. In the core FB and VOUT both join the top of the string. The top segment of the
ladder is five units of 3.45 um in place of four of 2 um and one of 1.75 um, which trims VCM to 0.700 V
at typ with no source resistance. The 12 tap units and their 4:2:2:4 ratio are unchanged, so V_thr/V_in
stays 3.

## The fault

The top segment had been trimmed with the benches' 1 kOhm in series with VREF. The string drew about
70 uA from VREF, so the 1 kOhm dropped 70 mV, and every tap scaled with the top of the string. The table
is from the ladder alone on the schematic, before the change (`signoff sim signoff/ref_ladder.toml taps
--schematic --corner typ,slow_hot --samples 0 --at rvref=0,500,1000`, with a scratch deck of the same
ladder for VTP, VIP, VIN and VTN).

| Source | VCM typ | VCM slow_hot | V_thr typ | VTP typ | VIP typ | VIN typ | VTN typ |
|---|---|---|---|---|---|---|---|
| 0 | 0.7535 V | 0.7538 V | 271.7 mV | 0.8893 V | 0.7988 V | 0.7082 V | 0.6176 V |
| 500 Ohm | 0.7255 V | 0.7281 V | 261.6 mV | 0.8563 V | 0.7691 V | 0.6819 V | 0.5947 V |
| 1 kOhm | 0.6995 V | 0.7041 V | 252.2 mV | 0.8256 V | 0.7415 V | 0.6575 V | 0.5734 V |

The ratio V_thr/V_in stayed exact, but the higher common mode changed the cells. At slow_hot the wake
bench calibrated to code 50 with 0 Ohm, 46 with 500 Ohm and 45 with 1 kOhm, the gain at 40 MHz read
-2.514, -2.771 and -2.886 dB against the function row's upper limit of -2.65 dB, and the supply current
rose from 4.04 to 4.40 mA (`signoff sim signoff/majolica.toml wake --corner slow_hot --samples 0 --at
rvref=...`, schematic blocks with the extracted cell, ladder and latch).

## Alternatives

| Fix | What it costs | Outcome |
|---|---|---|
| A string of higher resistance, trimmed at 500 Ohm | VCM moves by about 0.7 V times the string current times the source resistance. To stay within +-5 mV over 0 to 1 kOhm the string may draw about 14 uA, five times its present resistance. A deck of the ladder alone with units of twice the present resistance settled VCM to 1% in 351 ns at slow_hot, against 176 ns with the present units and a startup row of 0.4 us for the whole circuit (doc/notes/startup_code32.md). VTP sees about 2 kOhm and 3.5 pF during cmp_front's reset, 7 ns, so the two periods of reset leave well under 0.1% of the charge kick; five times the resistance leaves about a sixth of it (estimate, not simulated). Larger tap capacitors would slow the start-up further. | rejected |
| A buffer on VCM alone | Holds VCM against the replica's reset charge and at wake, but the string still draws its current through the source resistance, so V_thr, V_in and the common modes of the replica's input and of cmp_front's threshold still move by 7.7% over 0 to 1 kOhm. Combined with a string of higher resistance it leaves the four calibration taps with the kick recovery above. | rejected |
| A fixed source resistance in the pin table | Nothing on the chip, but VCM then depends on a resistor outside the IP that does not track rppd, and the top segment stays trimmed for one value. | rejected |
| A buffer on VREF (ref_buffer) | The string's current moves from VREF to VDD and the amplifier adds about 20 uA, so the active current at typ rises by 0.09 mA. A feedback loop with its own phase-margin row. 1 pF of MIM and a 128 um pass device. The buffer's offset and loop gain scale every tap alike, which moves VCM by a few millivolts over the corners but not V_thr/V_in. VREF must stay about 0.14 V below VDD. | chosen |

## Results

The buffer's loop with the extracted ladder as its load (`signoff sim signoff/majolica.toml
ref_buffer_loop --samples 0 --at rvref=0,1000`) gives the same operating point to every printed digit
with 0 and with 1 kOhm at every corner.

| Corner | Top of the string | VCM | V_thr | VREF current | Buffer and ladder from VDD | Loop gain | Unity gain | Phase margin |
|---|---|---|---|---|---|---|---|---|
| typ | 0.9984 V | 0.7001 V | 253.5 mV | 0.013 nA | 91.9 uA | 43.5 dB | 6.7 MHz | 78.6 deg |
| slow_hot | 0.9944 V | 0.6968 V | 251.9 mV | 0.006 nA | 82.6 uA | 33.4 dB | 4.8 MHz | 80.5 deg |
| slow_cold | 0.9911 V | 0.6948 V | 251.6 mV | 0.006 nA | 82.6 uA | 32.0 dB | 6.1 MHz | 82.2 deg |
| fast_cold | 0.9991 V | 0.7014 V | 254.4 mV | 0.022 nA | 102.5 uA | 45.6 dB | 9.3 MHz | 78.1 deg |
| fast_hot | 1.0007 V | 0.7025 V | 253.9 mV | 0.046 nA | 101.8 uA | 38.2 dB | 6.9 MHz | 77.7 deg |

VCM spans 0.6948 to 0.7025 V over the corners, against 0.6944 to 0.7041 V with 1 kOhm before (taps bench
on the schematic), because the buffer's finite loop gain at 1.14 V leaves the top of the string up to
0.9% low, about as much as the rppd spread moved it against the fixed 1 kOhm before.

`make vref-source` (studies/vref_source.toml, run folder build/studies/vref_source) runs the ac, wake, thd
and startup benches at typ and slow_hot with 0 and 1 kOhm at VREF, with the extracted cell, ladder and
latch and the other blocks as schematics. The same benches and corners were run once on commit caf58b3, before
the buffer, with the source-resistance parameter added to its benches.

| Corner | Netlist | Source | Code | Cutoff | Group delay | Noise | THD | Wake time | Gain at 40 MHz | Replica | VDD current | Start-up |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | before | 0 | 20 | 39.100 MHz | 2.48% | 20.59 nV/rtHz | -52.86 dB | 1.525 us | -3.170 dB | 275.0 mV | 2.526 mA | 0.313 us |
| typ | before | 1 kOhm | 20 | 38.376 MHz | 1.78% | 20.49 nV/rtHz | -51.36 dB | 1.525 us | -3.311 dB | 255.4 mV | 2.488 mA | 0.318 us |
| typ | buffer | 0 | 20 | 38.382 MHz | 1.79% | 20.49 nV/rtHz | -51.40 dB | 1.525 us | -3.310 dB | 255.5 mV | 2.580 mA | 0.319 us |
| typ | buffer | 1 kOhm | 20 | 38.382 MHz | 1.79% | 20.49 nV/rtHz | -51.40 dB | 1.525 us | -3.310 dB | 255.5 mV | 2.580 mA | 0.320 us |
| slow_hot | before | 0 | 50 | 43.261 MHz | 1.28% | 21.72 nV/rtHz | -57.85 dB | 1.500 us | -2.514 dB | 272.8 mV | 4.405 mA | 0.325 us |
| slow_hot | before | 1 kOhm | 45 | 40.756 MHz | 1.75% | 21.81 nV/rtHz | -55.15 dB | 1.481 us | -2.886 dB | 254.6 mV | 4.035 mA | 0.331 us |
| slow_hot | buffer | 0 | 44 | 40.250 MHz | 2.08% | 21.85 nV/rtHz | -54.35 dB | 1.500 us | -2.970 dB | 252.3 mV | 4.047 mA | 0.334 us |
| slow_hot | buffer | 1 kOhm | 44 | 40.250 MHz | 2.08% | 21.85 nV/rtHz | -54.35 dB | 1.500 us | -2.970 dB | 252.3 mV | 4.047 mA | 0.334 us |

With the buffer every figure but the start-up is the same at both ends, and the wake bench at slow_hot with
500 Ohm (`--at rvref=500`) gave the same code 44, -2.970 dB and 4.047 mA. The start-up differs by under
1 ns, because in power-down the taps charge to VREF through the source resistance and the power-down
switch. Before the buffer, 0 Ohm at slow_hot missed the cutoff row (43.26 MHz against 42.4 MHz) and the
function row. The target ends in an error, because signoff also judges the open rows cutoff_centre and
cutoff_corner_spread, and holds the active_current row, which the specification sets at typ alone, at
the slow_hot corners of the study as well.

## Sign-off runs

The runs below used the default 1 kOhm at VREF. The column before the buffer is the same command on
commit caf58b3 with the source-resistance parameter added to its benches, except for the ladder's
sign-off, which is quoted from doc/notes/ref_ladder_layout.md.

| Run | With ref_buffer | Before the buffer |
|---|---|---|
| `signoff run signoff/ref_ladder.toml` | SIGNOFF PASS, tap_ratio 3 sigma from -1.04% to 0.95%, worst at slow_hot | SIGNOFF PASS, -0.82% to 1.05% |
| `signoff sim signoff/majolica.toml ac --corner typ --samples 0` | code 20, 38.382 MHz | code 20, 38.376 MHz |
| `signoff sim signoff/majolica.toml startup --corner fast_hot,slow_cold --samples 0` | 0.302 us at fast_hot, 0.327 us at slow_cold | 0.302 us, 0.329 us |
| `signoff sim signoff/majolica.toml powerdown --samples 0` (fast_cold at 85 C) | 1.324 uA, of which 1.230 uA from VDD and 0.094 uA from VREF | 1.319 uA, 1.040 uA from VDD and 0.280 uA from VREF |
| `signoff sim signoff/majolica.toml model --corner typ --samples 0` | model_agreement 1.22%, replica 1.99%, filter 0.62% | 1.23%, 1.99%, 0.61% |
| `signoff sim signoff/majolica.toml comparator reset_residue --corner typ --samples 0` | offset 0.065 mV, memory 0.01 mV, residue 0.0001 mV | |
| `signoff sim signoff/majolica.toml comparator --corner slow_hot,slow_cold --samples 0` | offset 0.259 and 0.157 mV, memory 0.042 and 0.045 mV | 0.275 mV at slow_hot (README results) |
| `signoff sim signoff/majolica.toml ref_buffer_loop --samples 0` | phase margin 77.7 to 82.2 degrees | |

The active current at typ (wake bench) rises from 2.488 to 2.580 mA against the 3 mA row: about 72 uA is the
string's current, which VDD now supplies in place of VREF, and about 20 uA is the amplifier's.

The drawn ladder keeps its size (127.2 um by 101.4 um), because the longer top units fit in the lower
row's height. The 30-sample draws differ from those before the change, since the extracted netlist numbers
its devices anew.
