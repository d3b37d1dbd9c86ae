thd bench: a 4 MHz tone through the filter held at a code from bench sources
* source resistance at VREF, ahead of the header so that a corner that sets rvref wins
.param rvref=1k
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/biquad.sp
.include $ROOT/cells/filter.sp
.include $ROOT/cells/replica.sp
.include $ROOT/cells/core.sp
.include code.inc
.option method=gear reltol=1e-4
.csparam vsup={vdd}
.param tclk=31.25n ftone=4meg twindow={2/ftone} tstop=1.10u
.csparam twindow={twindow}
.csparam tstop={tstop}

* supplies ramp up from zero and the run starts from that state (uic), as in the wake bench
VDD vdd 0 pwl(0 0 20n {vdd})
VDDB vddb 0 pwl(0 0 20n {vdd})

* reference through its source resistance, rvref
VREFS vrefs 0 pwl(0 0 20n 1.0)
RREF vrefs vref {rvref}

* 200 mVpp differential tone at 0.70 V, 200 Ohm a side
VINP inps 0 sin(0.70 0.05 {ftone})
VINN inns 0 sin(0.70 -0.05 {ftone})
RINP inps inp 200
RINN inns inn 200

* code held from code.inc, and the replica held in reset, as cal_sar leaves them after DONE, through
* kit buffers
* The code bits are bench sources, so the filter runs at this code whatever the replica would find.
VAEN aen_src 0 pwl(0 0 50n 0 50.1n {vdd})
VC5 c5_src 0 pwl(0 0 50n 0 50.1n {vdd*floor(code/32)})
VC4 c4_src 0 pwl(0 0 50n 0 50.1n {vdd*(floor(code/16)-2*floor(code/32))})
VC3 c3_src 0 pwl(0 0 50n 0 50.1n {vdd*(floor(code/8)-2*floor(code/16))})
VC2 c2_src 0 pwl(0 0 50n 0 50.1n {vdd*(floor(code/4)-2*floor(code/8))})
VC1 c1_src 0 pwl(0 0 50n 0 50.1n {vdd*(floor(code/2)-2*floor(code/4))})
VC0 c0_src 0 pwl(0 0 50n 0 50.1n {vdd*(code-2*floor(code/2))})
VRST rst_src 0 pwl(0 0 20n {vdd})
XBAEN aen aen_src vddb 0 sg13g2_buf_1
XB5 code5 c5_src vddb 0 sg13g2_buf_1
XB4 code4 c4_src vddb 0 sg13g2_buf_1
XB3 code3 c3_src vddb 0 sg13g2_buf_1
XB2 code2 c2_src vddb 0 sg13g2_buf_1
XB1 code1 c1_src vddb 0 sg13g2_buf_1
XB0 code0 c0_src vddb 0 sg13g2_buf_1
XBRST rep_rst rst_src vddb 0 sg13g2_buf_1
XBOFS rep_ofs 0 vddb 0 sg13g2_buf_1
XBINT rep_int 0 vddb 0 sg13g2_buf_1
XBSMP cmp_smp 0 vddb 0 sg13g2_buf_1
XBCLK cmp_clk 0 vddb 0 sg13g2_buf_1

* device under test
XCORE vref inp inn outp outn aen code5 code4 code3 code2 code1 code0
+ rep_rst rep_ofs rep_int cmp_smp cmp_clk cmp vcm vbn vbp vbc ena enb vdd 0 core

* next stage on the bench supply
XLOAD outp outn lp ln lp ln vcm vbn vbp vbc ena enb vddb 0 gm_cell
* damping cell of the next stage, so that the load's outputs have a DC path
XLOADR lp ln ln lp ln lp vcm vbn vbp vbc ena enb vddb 0 gm_cell
XLC lp ln cap_cmim w=30u l=30u
XLCP lp 0 cap_cmim w=15u l=15u
XLCN ln 0 cap_cmim w=15u l=15u

.control
set num_threads=1
save v(outp) v(outn)
tran 0.5n $&tstop 0 0.5n uic

* write the last two periods, from the point at or before their start
let last = length(time) - 1
let window_start = tstop - twindow
let after = time ge window_start
let first = length(time) - mean(after)*length(after) - 1
let vd = v(outp) - v(outn)
let window_v = vd[first,last]
let window_t = time[first,last]
setscale window_v window_t
wrdata thd_window.txt window_v
.endc
.end
