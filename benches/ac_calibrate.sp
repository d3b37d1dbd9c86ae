ac bench, calibration: wake and search with cal_sar, up to DONE
* source resistance at VREF, ahead of the header so that a corner that sets rvref wins
.param rvref=1k
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/biquad.sp
.include $ROOT/cells/filter.sp
.include $ROOT/cells/replica.sp
.include $ROOT/cells/core.sp
.include $ROOT/benches/ac_dut.inc
.csparam vsup={vdd}
.param tclk=31.25n ten=50n tstop=1.56u

* supplies ramp up from zero and the run starts from that state (uic), as in the wake bench
VDD vdd 0 pwl(0 0 20n {vdd})
VDDB vddb 0 pwl(0 0 20n {vdd})

* reference through its source resistance, rvref
VREFS vrefs 0 pwl(0 0 20n 1.0)
RREF vrefs vref {rvref}

* input held at the previous stage's common mode, 200 Ohm a side
VCMO cmo 0 pwl(0 0 20n 0.70)
RINP cmo inp 200
RINN cmo inn 200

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

.control
set num_threads=1
save v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xcore.iref)
save v(xcore.repp) v(xcore.repn) v(rep_int) v(xcore.int)
* steps of 2 ns at most moved the replica's comparison voltages by 0.1 mV of 250 mV against 0.5 ns
tran 0.1n 1.56u 0 2n uic

* reference diode of tail_dac, a figure of this sample's bias chain that no code moves
meas tran iref_settled avg v(xcore.iref) from=1.40u to=1.50u
let iref_cal_mv = iref_settled * 1e3
echo "iref_cal_mv = $&iref_cal_mv"

* code after DONE
let half = vsup / 2
let last = length(v(done)) - 1
let done_level = v(done)[last]
echo "done_level = $&done_level"
let code = 32*(v(code5)[last] gt half) + 16*(v(code4)[last] gt half) + 8*(v(code3)[last] gt half)
let code = code + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
echo "code = $&code"

* replica swing at the end of the last reference period, and the code it integrated at
* The period's end is read on INT at the replica's switches, behind core's two drivers, which
* delay it by about 0.4 ns from cal_sar's REP_INT, so that the reading and the model's share an event.
let swing = v(xcore.repp) - v(xcore.repn)
meas tran tint when v(xcore.int)=$&half fall=last
let tread = tint - 0.1n
meas tran rep_swing find swing at=$&tread
let rep_swing_mv = rep_swing * 1e3
echo "rep_swing_mv = $&rep_swing_mv"
* the same swing held on C_R where cal_sar strobes the comparator, in the second half of p4
let thold = tint + 15n
meas tran rep_held find swing at=$&thold
let rep_held_mv = rep_held * 1e3
echo "rep_held_mv = $&rep_held_mv"
let rep_code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  meas tran level find v(code$bit) at=$&tread
  let rep_code = rep_code + weight * (level gt half)
  let weight = weight / 2
end
echo "rep_code = $&rep_code"
.endc
.end
