* comparator offset through cmp_front

* supply, reference and ladder
VDD vdd 0 {vdd}
VREF ref 0 1.0
RREF ref vref 1k
VEN en_src 0 {vdd}
XBEN en en_src vdd 0 sg13g2_buf_1
XIEN enb en vdd 0 sg13g2_inv_1
XLAD vref vcm vtp vtn vip vin en enb vdd 0 ref_ladder

* replica stand-in: C_R and its common-mode caps, charged from bench sources through a kit
* transmission gate like the replica's crossing switches
* The gate opens half a period before the comparison, so that its own injection is settled and
* excluded, because the offset is taken against the held voltage read at the end of p3.
.param dtrial=0 vthr=0.25 vcmr=0.7
VRP rsrcp 0 {vcmr+(vthr+dtrial)/2}
VRN rsrcn 0 {vcmr-(vthr+dtrial)/2}
XNHP rsrcp hold rep_outp 0 sg13_lv_nmos w=8u l=0.5u ng=2
XPHP rsrcp holdb rep_outp vdd sg13_lv_pmos w=8u l=0.3u ng=2
XNHN rsrcn hold rep_outn 0 sg13_lv_nmos w=8u l=0.5u ng=2
XPHN rsrcn holdb rep_outn vdd sg13_lv_pmos w=8u l=0.3u ng=2
XCR rep_outp rep_outn cap_cmim w=41.6u l=41.6u
XCRP rep_outp 0 cap_cmim w=18u l=18u
XCRN rep_outn 0 cap_cmim w=18u l=18u
XWP rep_outp 0 cparasitic c=20f
XWN rep_outn 0 cparasitic c=20f

* controls of one step: sample low for p0 to p3, strobe in the second half of p4
.param tper=31.25n
VHOLD hold_src 0 pwl(0 {vdd} {3.5*tper} {vdd} {3.5*tper+0.1n} 0)
VSMP smp_src 0 pwl(0 0 {4*tper} 0 {4*tper+0.1n} {vdd})
VCLK clk_src 0 pwl(0 0 {4.5*tper} 0 {4.5*tper+0.1n} {vdd} {5*tper} {vdd} {5*tper+0.1n} 0)
XBH hold hold_src vdd 0 sg13g2_buf_4
XIH holdb hold vdd 0 sg13g2_inv_4
XBS smp smp_src vdd 0 sg13g2_buf_4
XIS smpb smp vdd 0 sg13g2_inv_4
XBC clk clk_src vdd 0 sg13g2_buf_4

* comparator
XFR rep_outp rep_outn vtp vtn vcm smp smpb inp inn vdd 0 cmp_front
XSA inp inn clk out vdd 0 strongarm
XWI inp 0 cparasitic c=20f
XWJ inn 0 cparasitic c=20f

.csparam vsup={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4

* read the ladder's operating point
op
let vthr_op = v(vtp) - v(vtn)
let vcm_op = v(vcm)
set vthr_ladder = $&vthr_op
set vcm_ladder = $&vcm_op
alterparam vthr = $vthr_ladder
alterparam vcmr = $vcm_ladder
echo "ladder threshold $vthr_ladder V, common mode $vcm_ladder V"
setplot const
destroy all
let span = 10m
let half = vsup / 2

* check that the search range brackets the trip point
let trial = -span
alterparam dtrial = $&trial
reset
tran 0.1n 155n
let outlast = v(out)[length(v(out)) - 1]
set out_low = $&outlast
setplot const
destroy all
let trial = span
alterparam dtrial = $&trial
reset
tran 0.1n 155n
let outlast = v(out)[length(v(out)) - 1]
set out_high = $&outlast
setplot const
destroy all
echo "bracket: out $out_low V at -10 mV, $out_high V at +10 mV"

* bisect the trip point of the replica's output against the ladder's V_thr
let low = -span
let high = span
let held_low = -span
let held_high = span
let step = 0
if $out_low < $&half & $out_high > $&half
  while step < 10
    let trial = (low + high) / 2
    alterparam dtrial = $&trial
    reset
    tran 0.1n 155n
    let outlast = v(out)[length(v(out)) - 1]
    set out_trial = $&outlast

    * read the held difference at 124 ns on a 0.1 ns grid
    linearize v(rep_outp) v(rep_outn)
    let held = v(rep_outp)[1240] - v(rep_outn)[1240]
    set held_trial = $&held
    setplot const
    destroy all
    if $out_trial > $&half
      let high = trial
      let held_high = $held_trial - $vthr_ladder
    else
      let low = trial
      let held_low = $held_trial - $vthr_ladder
    end
    echo "step $&step: trial $&trial V, held $held_trial V, out $out_trial V"
    let step = step + 1
  end
  let offset = 1000 * (held_low + held_high) / 2
  let offset_abs = abs(offset)
  echo "offset_mv = $&offset"
  echo "offset_abs_mv = $&offset_abs"
else
  echo "error: the comparator does not flip between -10 mV and +10 mV, so no offset is printed"
end
.endc
.end
