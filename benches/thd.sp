* thd bench
.include $ROOT/cells/biquad.sp
.include $ROOT/cells/filter.sp
.include $ROOT/cells/replica.sp
.include $ROOT/cells/core.sp
.option method=gear reltol=1e-4
.csparam vsup={vdd}
.param tclk=31.25n ftone=4meg twindow={2/ftone} tstop=2.20u
.csparam twindow={twindow}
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

* 200 mVpp differential tone at 0.70 V, 200 Ohm a side
VINP inps 0 sin(0.70 0.05 {ftone})
VINN inns 0 sin(0.70 -0.05 {ftone})
RINP inps inp 200
RINN inns inn 200

* clock, reset and enable through kit buffers, 100 ps edges
VCLK clk_src 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
VRST rst_src 0 pwl(0 0 25n 0 25.1n {vdd})
VEN en_src 0 pwl(0 0 50n 0 50.1n {vdd})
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
save v(outp) v(outn) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* steps of 1 ns at most gave the THD of 0.5 ns steps within 0.002 dB at typ
tran 0.5n $&tstop 0 1n uic

* calibrated code and its timing
let half = vsup/2
let last = length(time) - 1
let code = 32*(v(code5)[last] gt half) + 16*(v(code4)[last] gt half) + 8*(v(code3)[last] gt half)
let code = code + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
meas tran tdone when v(done)=$&half rise=1
let window_start = tstop - twindow
let settling = window_start - tdone
echo "code = $&code"

* write the last two periods, from the point at or before their start
* Nothing is written unless DONE rose at least 150 ns before the window, so the post script
* then finds no file and fails.
if settling >= 150n
  let after = time ge window_start
  let first = length(time) - mean(after)*length(after) - 1
  let vd = v(outp) - v(outn)
  let window_v = vd[first,last]
  let window_t = time[first,last]
  setscale window_v window_t
  wrdata thd_window.txt window_v
else
  echo "error: DONE at $&tdone s leaves less than 150 ns before the window"
end
.endc
.end
