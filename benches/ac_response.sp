ac bench, response: AC at the code of code.inc, and noise where it is the calibrated one
* source resistance at VREF, ahead of the header so that a corner that sets rvref wins
.param rvref=1k
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/biquad.sp
.include $ROOT/cells/filter.sp
.include $ROOT/cells/replica.sp
.include $ROOT/cells/core.sp
.include $ROOT/benches/ac_dut.inc
.include code.inc
.csparam vsup={vdd}
.csparam calibrated={calibrated}

* start the operating point near the bias and common-mode levels
* At slow_cold and code 41 every stepping method failed from the default start, with the extracted cell.
.nodeset v(vbn)=0.45 v(vbp)=0.6 v(vbc)=0.95 v(vcm)=0.7 v(outp)=0.7 v(outn)=0.7 v(lp)=0.7 v(ln)=0.7
.nodeset v(xcore.xflt.xb1.n1p)=0.7 v(xcore.xflt.xb1.n1n)=0.7 v(xcore.xflt.midp)=0.7 v(xcore.xflt.midn)=0.7
.nodeset v(xcore.xflt.xb2.n1p)=0.7 v(xcore.xflt.xb2.n1n)=0.7

* supplies and reference
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VREFS vrefs 0 1.0
RREF vrefs vref {rvref}

* differential input at the previous stage's common mode, 200 Ohm a side
VCMO cmo 0 0.70
VDIFF vd 0 dc 0 ac 1
EINP inps cmo vd 0 0.5
EINN inns cmo vd 0 -0.5
RINP inps inp 200
RINN inns inn 200

* enabled, search idle with the replica in reset, code from code.inc
VAEN aen 0 {vdd}
VRST rep_rst 0 {vdd}
VOFS rep_ofs 0 0
VINT rep_int 0 0
VSMP cmp_smp 0 0
VCLK cmp_clk 0 0
VC5 code5 0 {bit5*vdd}
VC4 code4 0 {bit4*vdd}
VC3 code3 0 {bit3*vdd}
VC2 code2 0 {bit2*vdd}
VC1 code1 0 {bit1*vdd}
VC0 code0 0 {bit0*vdd}

.control
set num_threads=1

* reference diode of tail_dac, the same figure as in the calibration
op
let iref_ac_mv = v(xcore.iref) * 1e3
echo "iref_ac_mv = $&iref_ac_mv"

* response at this code
* The mid code runs in an ngspice process of its own, because an operating point reached by
* altering the code from the calibrated one failed to converge.
ac dec 40 1meg 1g
let gain_db = vdb(outp, outn)
let phase_rad = cph(v(outp) - v(outn))
if calibrated = 1
  wrdata ac_calibrated.txt gain_db phase_rad

  * noise at the calibrated code
  * the first point of the sweep is 4 MHz
  noise v(outp, outn) vdiff dec 10 4meg 10meg
  setplot noise1
  let vn_in_nv = inoise_spectrum[0] * 1e9
  echo "vn_in_nv = $&vn_in_nv"
else
  wrdata ac_mid_code.txt gain_db phase_rad
end
.endc
.end
