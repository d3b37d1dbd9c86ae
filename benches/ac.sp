ac bench: calibrate, then AC at the code and at code 32, then noise
.include $ROOT/cells/biquad.sp
.include $ROOT/cells/filter.sp
.include $ROOT/cells/replica.sp
.include $ROOT/cells/core.sp
.csparam vsup={vdd}
.param tclk=31.25n tedge=100p

* supply and reference
VDD vdd 0 {vdd}
VREFS vrefs 0 1.0
RREF vrefs vref 1k

* differential input at the previous stage's common mode, 200 Ohm a side
VCMO cmo 0 0.70
VDIFF vd 0 dc 0 ac 1
EINP inps cmo vd 0 0.5
EINN inns cmo vd 0 -0.5
RINP inps inp 200
RINN inns inn 200

* control inputs from bench sources; one step is five clock periods
VAEN aen 0 {vdd}
VRST rep_rst 0 pulse({vdd} 0 {2*tclk} {tedge} {tedge} {10*tclk} {20*tclk})
VOFS rep_ofs 0 pulse(0 {vdd} {2*tclk} {tedge} {tedge} {tclk-tedge} {20*tclk})
VINT rep_int 0 pulse(0 {vdd} {3*tclk} {tedge} {tedge} {tclk-tedge} {20*tclk})
VSMP cmp_smp 0 pulse(0 {vdd} {4*tclk} {tedge} {tedge} {tclk-tedge} {20*tclk})
VCLK cmp_clk 0 pulse(0 {vdd} {4.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {20*tclk})
VC5 code5 0 0
VC4 code4 0 0
VC3 code3 0 0
VC2 code2 0 0
VC1 code1 0 0
VC0 code0 0 0

* device under test
XCORE vref inp inn outp outn aen code5 code4 code3 code2 code1 code0
+ rep_rst rep_ofs rep_int cmp_smp cmp_clk cmp vcm vbn vbp vbc ena enb vdd 0 core

* next stage
XLOAD outp outn lp ln lp ln vcm vbn vbp vbc ena enb vdd 0 gm_cell
* damping cell of the next stage, so that the load's outputs have a DC path
XLOADR lp ln ln lp ln lp vcm vbn vbp vbc ena enb vdd 0 gm_cell
XLC lp ln cap_cmim w=30u l=30u
XLCP lp 0 cap_cmim w=15u l=15u
XLCN ln 0 cap_cmim w=15u l=15u

.control
set num_threads=1
option method=gear reltol=1e-4
let vs = vsup
let code = 0
let weight = 32
let bit = 5

* search six bits, one short transient each
while bit >= 0
  let trial = code + weight
  let rest = trial
  let place = 32
  let index = 5
  while index >= 0
    let level = 0
    if rest >= place
      let level = vs
      let rest = rest - place
    end
    alter vc{$&index} dc = $&level
    let place = place / 2
    let index = index - 1
  end
  tran 0.1n 155.5n 0 0.25n
  let decision = v(cmp)[length(v(cmp)) - 1]
  if decision < vs / 2
    let code = trial
  end
  echo "step $&bit: trial $&trial cmp $&decision"
  destroy all
  let weight = weight / 2
  let bit = bit - 1
end
echo "code = $&code"

* apply a code and run AC
let rest = code
let place = 32
let index = 5
while index >= 0
  let level = 0
  if rest >= place
    let level = vs
    let rest = rest - place
  end
  alter vc{$&index} dc = $&level
  let place = place / 2
  let index = index - 1
end
ac dec 40 1meg 1g
let gain_db = vdb(outp, outn)
let phase_rad = cph(v(outp) - v(outn))
wrdata ac_calibrated.txt gain_db phase_rad

* noise at the calibrated code
* the first point of the sweep is 4 MHz
noise v(outp, outn) vdiff dec 10 4meg 10meg
setplot noise1
let vn_in_nv = inoise_spectrum[0] * 1e9
echo "vn_in_nv = $&vn_in_nv"

* mid code, uncalibrated
alter vc5 dc = $&vs
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
ac dec 40 1meg 1g
let gain_db = vdb(outp, outn)
let phase_rad = cph(v(outp) - v(outn))
wrdata ac_mid_code.txt gain_db phase_rad
.endc
.end
