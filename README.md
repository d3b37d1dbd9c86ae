# majolica-biquad

majolica-biquad is a 40 MHz fourth-order Bessel gm-C lowpass for the baseband of a duty-cycled wideband
receiver, on IHP SG13G2 at 1.2 V. Two biquads are built from one integrator cell, a current-addition
triplet of sg13_lv NMOS pairs unbalanced n:1, 1:1 and 1:n, with NMOS cascodes, long-channel PMOS loads and
its own differential-difference common-mode feedback. The unbalanced pairs' common-source capacitance
places a pole-zero pair on the cascode pole, so the integrator's excess phase stays small and tracks
process, temperature and code. At every wake a successive-approximation search sets a shared 6-bit
tail-current DAC so that a replica of the same cell integrates a fraction of the reference for exactly one
period of the 32 MHz clock. The cutoff then follows from capacitor ratios, a resistor ratio and the clock.

```
 VREF                                      CLK   EN   RST_N
   |                                         |    |     |
 +-v-----------+  VBN VBP VBC   +------------v----v-----v-----+
 | cgm_bias    |--------+------>|  cal_sar (SystemVerilog)    |--> DONE, CODE[5:0]
 | tail_dac    |<--CODE[5:0]----|  sync, settle, 6 x SAR step |
 | ref_ladder  |        |       +--+------+------+-------^----+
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

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | analog in | differential input, common mode 0.70 V |
| OUTP, OUTN | analog out | differential output, common mode 0.70 V, drives one gm_cell input |
| VREF | analog in | 1.0 V reference |
| CLK | digital in | 32 MHz reference clock |
| EN | digital in | enable; low powers every analog block down at once |
| RST_N | digital in | asynchronous reset of the calibration logic, active low |
| DONE | digital out | calibration finished, the code is held until EN falls |
| CODE[5:0] | digital out | calibrated DAC code |
| VDD, VSS | supply | 1.14 to 1.32 V |

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Icarus Verilog, Python 3 with numpy and
scipy, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run`
means that the IP is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

Wake and calibrate the whole circuit at the typical corner, and print the code and the cutoff figures:

```
make wake
```

Run the unit tests of the measurement code:

```
make test
```

`bash .ci/run` installs the Python packages, builds the logic, runs `signoff run` on every configuration
in `signoff/`, prints `signoff/pending` and runs the tests.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; biquad, filter, replica and core are parent netlists |
| logic/ | cal_sar in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice testbenches that `signoff` runs |
| scripts/ | measurement code and post scripts of the benches |
| signoff/ | sign-off configuration, the locked rows and the list of open items |
| doc/ | design review table and notes on design failures |
| tests/ | pytest tests of the measurement code |
