* strongarm decision time

* supplies: the block's own, and one for the bench's clock buffer
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}

* inputs through cmp_front's second-stage load resistor, one decision a period
* The first period sets OUT low, then +1 mV, -1 mV, +10 mV and -10 mV each flip it. Each level
* is applied 2 ns into its period, while the latch is still in reset. 0.95 V is cmp_front's output
* common mode at typ just before the strobe; over the five corners it lies between 0.92 and 0.98 V.
.param tper=31.25n vcm_in=0.95 small=1m large=10m
.param t1={tper+2n} t2={2*tper+2n} t3={3*tper+2n} t4={4*tper+2n}
VIP sp 0 pwl(0 {vcm_in-large/2} {t1} {vcm_in-large/2} {t1+0.1n} {vcm_in+small/2}
+ {t2} {vcm_in+small/2} {t2+0.1n} {vcm_in-small/2} {t3} {vcm_in-small/2} {t3+0.1n} {vcm_in+large/2}
+ {t4} {vcm_in+large/2} {t4+0.1n} {vcm_in-large/2})
VIN sn 0 pwl(0 {vcm_in+large/2} {t1} {vcm_in+large/2} {t1+0.1n} {vcm_in-small/2}
+ {t2} {vcm_in-small/2} {t2+0.1n} {vcm_in+small/2} {t3} {vcm_in+small/2} {t3+0.1n} {vcm_in-large/2}
+ {t4} {vcm_in-large/2} {t4+0.1n} {vcm_in+large/2})
XRP sp inp 0 rppd w=2u l=77u b=0
XRN sn inn 0 rppd w=2u l=77u b=0
XWP inp 0 cparasitic c=20f
XWN inn 0 cparasitic c=20f

* strobe in the second half of every period, 100 ps edges, through a kit buffer as cal_sar drives it
VCLK clk_src 0 pulse(0 {vdd} {tper/2} 100p 100p {tper/2-100p} {tper})
XBC clk clk_src vddc 0 sg13g2_buf_4

XDUT inp inn clk out vdd 0 strongarm
* OUT loaded by a wire and a kit gate, as at cal_sar's input
XWO out 0 cparasitic c=20f
XLO out_load out vddc 0 sg13g2_inv_1

.csparam vsup={vdd} vcm={vcm_in} step_small={small} step_large={large}

.control
set num_threads=1
tran 5p 156.25n

* decision times from the clock's rising edge to OUT's last crossing in the strobe
* OUT can glitch while O1 and O2 fall together, before the latch regenerates, so the last
* crossing of the half-period is the one that cal_sar can sample.
let half = vsup / 2
let settled = 0.9 * vsup
meas tran clk_1 when v(clk)=$&half rise=1 td=31.25n
meas tran clk_2 when v(clk)=$&half rise=1 td=62.5n
meas tran clk_3 when v(clk)=$&half rise=1 td=93.75n
meas tran clk_4 when v(clk)=$&half rise=1 td=125n
meas tran out_1 when v(out)=$&half cross=last from=46.875n to=62.5n
meas tran out_2 when v(out)=$&half cross=last from=78.125n to=93.75n
meas tran out_3 when v(out)=$&half cross=last from=109.375n to=125n
meas tran out_4 when v(out)=$&half cross=last from=140.625n to=156.25n
meas tran level_1 find v(out) at=62n
meas tran level_2 find v(out) at=93.5n
meas tran level_3 find v(out) at=124.5n
meas tran level_4 find v(out) at=156n
let t_pos_s = out_1 - clk_1
let t_neg_s = out_2 - clk_2
let t_pos_large_s = out_3 - clk_3
let t_neg_large_s = out_4 - clk_4

* reset of O2, which the first period's decision pulled low
meas tran t_reset_s trig v(clk) val=$&half fall=1 td=31.25n targ v(xdut.o2) val=$&settled rise=1 td=31.25n

* input common-mode dip during the +1 mV decision
meas tran in_low min v(inp) from=46.875n to=62.5n

* supply charge of one decision and its reset, the block's clock buffer included
meas tran charge integ i(vdd) from=46n to=77.25n

let t_pos_ns = t_pos_s * 1e9
let t_neg_ns = t_neg_s * 1e9
let t_decide_ns = t_pos_ns
if t_neg_ns > t_decide_ns
  let t_decide_ns = t_neg_ns
end
let tau_ps = 1e12 * ((t_pos_s - t_pos_large_s) + (t_neg_s - t_neg_large_s)) / 2 / ln(step_large / step_small)
let t_reset_ns = t_reset_s * 1e9
let kick_mv = 1000 * (vcm + step_small / 2 - in_low)
let energy_fj = -1e15 * charge * vsup
if level_1 < half | level_2 > half | level_3 < half | level_4 > half
  echo "error: a decision went the wrong way, so no decision time is printed"
  quit 1
end
echo "t_pos_ns = $&t_pos_ns"
echo "t_neg_ns = $&t_neg_ns"
echo "t_decide_ns = $&t_decide_ns"
echo "tau_ps = $&tau_ps"
echo "t_reset_ns = $&t_reset_ns"
echo "kick_mv = $&kick_mv"
echo "energy_fj = $&energy_fj"
.endc
.end
