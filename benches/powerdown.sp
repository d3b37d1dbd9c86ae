* powerdown bench
.include $ROOT/cells/biquad.sp
.include $ROOT/cells/filter.sp
.include $ROOT/cells/replica.sp
.include $ROOT/cells/core.sp
.option method=gear reltol=1e-4
.csparam vsup={vdd}
.param tclk=31.25n toff=1.6u tstop=5.1u
.csparam toff={toff}
.csparam tstop={tstop}

* supplies ramp up from zero and the run starts from that state (uic), because the
* power-down operating point of the whole core does not converge at slow_cold
* IP supply, and a separate bench supply for the drivers and the load
VDD vdd 0 pwl(0 0 20n {vdd})
VDDB vddb 0 pwl(0 0 20n {vdd})

* reference through its source resistance, rvref
VREFS vrefs 0 pwl(0 0 20n 1.0)
.param rvref=1k
RREF vrefs vref {rvref}

* input at rest, 200 Ohm a side
VCMO cmo 0 pwl(0 0 20n 0.70)
RINP cmo inp 200
RINN cmo inn 200

* clock, reset and enable through kit buffers, 100 ps edges
* EN falls at toff, and the clock's last rising edge is the first one after it.
VCLK clk_src 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk} {floor(toff/tclk)+2})
VRST rst_src 0 pwl(0 0 25n 0 25.1n {vdd})
VEN en_src 0 pwl(0 0 50n 0 50.1n {vdd} {toff} {vdd} {toff+100p} 0)
XBCLK clk clk_src vddb 0 sg13g2_buf_2
XBRST rst_n rst_src vddb 0 sg13g2_buf_1
XBEN en en_src vddb 0 sg13g2_buf_1

* cal_sar in d_cosim
.include $ROOT/benches/cal_sar_cosim.inc
.include $ROOT/benches/cal_sar_search.inc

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
save i(vdd) i(vrefs) v(done) v(aen) v(clk) v(en)
tran 1n $&tstop 0 2n uic

* the circuit must have woken and calibrated before EN fell
let half = vsup/2
meas tran tdone when v(done)=$&half rise=1
meas tran taen_off when v(aen)=$&half fall=1
meas tran tclk_last when v(clk)=$&half rise=last
let clock_after_en = (tclk_last - toff)*1e9
echo "done at $&tdone s, AEN low at $&taen_off s, last clock edge $&clock_after_en ns after EN fell"

* IP current drawn from VDD and VREF, two windows at the end
let idd = -i(vdd) - i(vrefs)
let early_start = tstop - 1u
let late_start = tstop - 0.5u
meas tran idd_early avg idd from=$&early_start to=$&late_start
meas tran idd_late avg idd from=$&late_start to=$&tstop
let idd_ua = idd_late*1e6
let drift_ua = (idd_late - idd_early)*1e6

* the two pins apart, since a leak from VDD into VREF cancels in their sum
let ivdd = -i(vdd)
meas tran ivdd_late avg ivdd from=$&late_start to=$&tstop
let ivdd_ua = ivdd_late*1e6
let ivref_ua = idd_ua - ivdd_ua
echo "ivdd_ua = $&ivdd_ua"
echo "ivref_ua = $&ivref_ua"

* print the figure only once the two windows agree
if abs(drift_ua) <= 0.05*abs(idd_ua) + 1e-3 & tdone < toff
  echo "idd_ua = $&idd_ua"
else
  echo "error: idle current not settled or no calibration before EN fell (late $&idd_ua uA, drift $&drift_ua uA)"
end
.endc
.end
