wake from a loaded code: enable with LOAD high and CODE_IN from the calibration, with a 40 MHz tone
* source resistance at VREF, ahead of the header so that a corner that sets rvref wins
.param rvref=1k
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/biquad.sp
.include $ROOT/cells/filter.sp
.include $ROOT/cells/replica.sp
.include $ROOT/cells/core.sp
.include $ROOT/benches/ac_dut.inc
.include code_in.inc
.option method=gear reltol=1e-4
.csparam vsup={vdd}
.param tclk=31.25n ten=50n ttone=1.15u tflip=1.27u tstop=1.39u

* supplies ramp up from zero and the run starts from that state (uic), as in the wake bench
* This is the state that a long power-down leaves, so the bias lines settle from the rails.
VDD vdd 0 pwl(0 0 20n {vdd})
VDDB vddb 0 pwl(0 0 20n {vdd})

* reference through its source resistance, rvref
VREFS vrefs 0 pwl(0 0 20n 1.0)
RREF vrefs vref {rvref}

* input: the wake bench's 40 MHz tone of 50 mV peak from the start, then +50 mV and -50 mV DC,
* 200 Ohm a side at 0.70 V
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

* the controller's stored code, set before EN rises
VLOADS loads 0 {vdd}
VCODEIN5S code_in5s 0 {cin5*vdd}
VCODEIN4S code_in4s 0 {cin4*vdd}
VCODEIN3S code_in3s 0 {cin3*vdd}
VCODEIN2S code_in2s 0 {cin2*vdd}
VCODEIN1S code_in1s 0 {cin1*vdd}
VCODEIN0S code_in0s 0 {cin0*vdd}
XBLOAD load loads vddb 0 sg13g2_buf_1
XBCODEIN5 code_in5 code_in5s vddb 0 sg13g2_buf_1
XBCODEIN4 code_in4 code_in4s vddb 0 sg13g2_buf_1
XBCODEIN3 code_in3 code_in3s vddb 0 sg13g2_buf_1
XBCODEIN2 code_in2 code_in2s vddb 0 sg13g2_buf_1
XBCODEIN1 code_in1 code_in1s vddb 0 sg13g2_buf_1
XBCODEIN0 code_in0 code_in0s vddb 0 sg13g2_buf_1

* cal_sar in d_cosim
.include $ROOT/benches/cal_sar_cosim.inc

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xcore.repp) v(xcore.repn) v(cmp_clk) v(done) v(en)
save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* the wake bench's 0.5 ns steps, which its gain at 40 MHz needs
tran 0.1n 1.39u 0 0.5n uic

* code at the end
let half = vsup / 2
let last = length(v(done)) - 1
let code = 32*(v(code5)[last] gt half) + 16*(v(code4)[last] gt half) + 8*(v(code3)[last] gt half)
let code = code + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
echo "code = $&code"

* waveforms for the figures
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let vrep = v(xcore.repp) - v(xcore.repn)
wrdata wake_load_waveforms.txt vout vin vrep v(cmp_clk) v(done) v(en)
.endc
.end
