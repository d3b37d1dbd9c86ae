wake bench: enable and calibrate with a 40 MHz tone applied, then a DC step
.include $ROOT/cells/biquad.sp
.include $ROOT/cells/filter.sp
.include $ROOT/cells/replica.sp
.include $ROOT/cells/core.sp
.option method=gear reltol=1e-4
.csparam vsup={vdd}
.param tclk=31.25n ten=50n ttone=1.90u tflip=2.02u tstop=2.14u

* supplies ramp up from zero and the run starts from that state (uic), because the
* power-down operating point of the whole core does not converge at slow_cold
* IP supply, and a separate bench supply for buffers and the next stage
VDD vdd 0 pwl(0 0 20n {vdd})
VDDB vddb 0 pwl(0 0 20n {vdd})

* reference through its source resistance, rvref
VREFS vrefs 0 pwl(0 0 20n 1.0)
.param rvref=1k
RREF vrefs vref {rvref}

* input: a 40 MHz tone of 50 mV peak from the start, so that every code step shows at the output,
* then +50 mV and -50 mV DC, 200 Ohm a side at 0.70 V
* The second sine starts at ttone, a whole number of periods, in opposite phase and ends the tone.
VCMO cmo 0 pwl(0 0 20n 0.70)
VSTEP vd vtone pwl(0 0 {ttone} 0 {ttone+1n} 0.05 {tflip} 0.05 {tflip+1n} -0.05)
VTONE vtone vstop sin(0 0.05 40meg 0)
VSTOP vstop 0 sin(0 -0.05 40meg {ttone})
EINP inps cmo vd 0 0.5
EINN inns cmo vd 0 -0.5
RINP inps inp 200
RINN inns inn 200

* clock, reset and enable through kit buffers, 100 ps edges
VCLK clks 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
VRST rsts 0 pwl(0 0 20n 0 20.1n {vdd})
VEN ens 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
XBCLK clk clks vddb 0 sg13g2_buf_2
XBRST rst_n rsts vddb 0 sg13g2_buf_1
XBEN en ens vddb 0 sg13g2_buf_1

* cal_sar in d_cosim
.include $ROOT/benches/cal_sar_cosim.inc
.include $ROOT/benches/cal_sar_search.inc

* device under test
XCORE vref inp inn outp outn aen code5 code4 code3 code2 code1 code0
+ rep_rst rep_ofs rep_int cmp_smp cmp_clk cmp vcm vbn vbp vbc ena enb vdd 0 core

* next stage
XLOAD outp outn lp ln lp ln vcm vbn vbp vbc ena enb vddb 0 gm_cell
* damping cell of the next stage, so that the load's outputs have a DC path
XLOADR lp ln ln lp ln lp vcm vbn vbp vbc ena enb vddb 0 gm_cell
XLC lp ln cap_cmim w=30u l=30u
XLCP lp 0 cap_cmim w=15u l=15u
XLCN ln 0 cap_cmim w=15u l=15u

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xcore.repp) v(xcore.repn) v(cmp_clk) v(done) v(en)
save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) vdd#branch
tran 0.1n 2.14u 0 0.5n uic

* supply current after DONE, DC input
meas tran idd avg vdd#branch from=2.04u to=2.14u
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"

* code at the end
let half = vsup / 2
let last = length(v(done)) - 1
let code = 32*(v(code5)[last] gt half) + 16*(v(code4)[last] gt half) + 8*(v(code3)[last] gt half)
let code = code + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
echo "code = $&code"

* waveforms for the post script
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let vrep = v(xcore.repp) - v(xcore.repn)
wrdata wake_waveforms.txt vout vin vrep v(cmp_clk) v(done) v(en)
.endc
.end
