model bench, calibration of the model with cal_sar, up to DONE
* source resistance at VREF, ahead of the header so that a corner that sets rvref wins
.param rvref=1k
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/model/replica.sp
.include model_params.inc
.csparam vsup={vdd}
.param tclk=31.25n ten=50n tstop=1.56u

VDD vdd 0 {vdd}

* buffer and ladder from the reference through rvref, as in the IP, so that the replica loads its taps
VREFS vrefs 0 1.0
RREF vrefs vref {rvref}
VENA ena 0 {vdd}
VENB enb 0 0
XRBUF vref vlad vlad ena enb vdd 0 ref_buffer
XLAD vlad vcm vtp vtn vip vin ena enb vdd 0 ref_ladder

* clock, reset and enable with 100 ps edges, as the IP sees them behind its buffers
VCLK clk 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
VRST rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
VEN en 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})

* replica and comparator
XREP vip vin vcm repp repn rep_rst rep_ofs rep_int code5 code4 code3 code2 code1 code0 vdd 0 replica_model
+ ron={switch_ron} cswitch={switch_cap} cswitch_on={switch_on_cap} cpreset={preset_cap}
NCMP repp repn vtp vtn cmp vdd cmp_fit

* cal_sar in d_cosim
.include $ROOT/benches/cal_sar_cosim.inc
.include $ROOT/benches/cal_sar_search.inc
.control
pre_osdi gm_cell.osdi
pre_osdi comparator.osdi
set num_threads=1
save v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(repp) v(repn)
tran 0.1n 1.56u 0 0.5n

* code after DONE
let half = vsup / 2
let last = length(v(done)) - 1
let done_level = v(done)[last]
echo "done_level = $&done_level"
let code = 32*(v(code5)[last] gt half) + 16*(v(code4)[last] gt half) + 8*(v(code3)[last] gt half)
let code = code + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
echo "code = $&code"
.endc
.end
