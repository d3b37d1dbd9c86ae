* comparator offset and memory through cmp_front

* supply, reference and ladder
VDD vdd 0 {vdd}
VREF ref 0 1.0
.param rvref=1k
RREF ref vref {rvref}
VEN en_src 0 {vdd}
XBEN en en_src vdd 0 sg13g2_buf_1
XIEN enb en vdd 0 sg13g2_inv_1
XRBUF vref vlad vlad en enb vdd 0 ref_buffer
XLAD vlad vcm vtp vtn vip vin en enb vdd 0 ref_ladder

* replica stand-in: C_R and its common-mode caps, charged from bench sources through a kit
* transmission gate like the replica's crossing switches
* The gate opens half a period before each comparison, so that its own injection is settled and
* excluded, because the offset is taken against the held voltage read at the end of p3. The
* sources step to the trial level just after the gate closes for the second step.
.param dprev=0.03 dtrial=0 vthr=0.25 vcmr=0.7
.param tper=31.25n tstep={5*tper}
VRP rsrcp 0 pwl(0 {vcmr+(vthr+dprev)/2} {tstep+1n} {vcmr+(vthr+dprev)/2}
+ {tstep+1.1n} {vcmr+(vthr+dtrial)/2})
VRN rsrcn 0 pwl(0 {vcmr-(vthr+dprev)/2} {tstep+1n} {vcmr-(vthr+dprev)/2}
+ {tstep+1.1n} {vcmr-(vthr+dtrial)/2})
XNHP rsrcp hold rep_outp 0 sg13_lv_nmos w=8u l=0.5u ng=2
XPHP rsrcp holdb rep_outp vdd sg13_lv_pmos w=8u l=0.3u ng=2
XNHN rsrcn hold rep_outn 0 sg13_lv_nmos w=8u l=0.5u ng=2
XPHN rsrcn holdb rep_outn vdd sg13_lv_pmos w=8u l=0.3u ng=2
XCR rep_outp rep_outn cap_cmim w=58.88u l=58.88u
XCRP rep_outp 0 cap_cmim w=18u l=18u
XCRN rep_outn 0 cap_cmim w=18u l=18u
XWP rep_outp 0 cparasitic c=20f
XWN rep_outn 0 cparasitic c=20f

* controls of two steps as cal_sar runs them
* Sample is low for p0 to p3 and the strobe is high in the second half of p4. The first step
* compares a level far from the threshold and leaves its charge behind for the second.
VHOLD hold_src 0 pwl(0 {vdd} {3.5*tper} {vdd} {3.5*tper+0.1n} 0
+ {tstep} 0 {tstep+0.1n} {vdd} {tstep+3.5*tper} {vdd} {tstep+3.5*tper+0.1n} 0)
VSMP smp_src 0 pwl(0 0 {4*tper} 0 {4*tper+0.1n} {vdd}
+ {tstep} {vdd} {tstep+0.1n} 0 {tstep+4*tper} 0 {tstep+4*tper+0.1n} {vdd})
VCLK clk_src 0 pwl(0 0 {4.5*tper} 0 {4.5*tper+0.1n} {vdd} {tstep} {vdd} {tstep+0.1n} 0
+ {tstep+4.5*tper} 0 {tstep+4.5*tper+0.1n} {vdd})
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
let span = 5m
let resolution = 2 * span / 512
let centre = 0
let half = vsup / 2
let trip_above = 0
let trip_below = 0
let found = 0
let failed = 0
let side = 0
save v(out) v(rep_outp) v(rep_outn)

* find the trip point after a first step above and after one below the threshold
* The bracket is halved down to 0.02 mV, and the trip point counts only when both a high and a low
* decision were simulated, which also proves that the bracket holds it. The first search starts at
* +-2.5 mV and the second at +-0.08 mV around the first one's trip, because the two differ by the
* comparator's memory alone. A bracket that narrows without both decisions is widened once to
* +-5 mV on its open side. The 0.5 ns print step and 2 ns internal steps let the solver stride
* through the reset periods, and moved no figure at typ, slow_hot or fast_hot by more than the
* 0.02 mV resolution against 1 ns steps.
foreach previous 0.03 -0.03
  alterparam dprev = $previous
  if side = 0
    let window = 2.5m
  else
    let window = 0.078125m
  end
  let low = centre - window
  let high = centre + window
  let widened = 0
  let held_low = 0
  let held_high = 0
  let seen_low = 0
  let seen_high = 0
  let step = 0
  while step < 40
    if high - low < 1.001 * resolution
      if seen_low = 1 & seen_high = 1
        break
      end
      if widened = 1
        break
      end
      let widened = 1
      if seen_high = 0
        let high = span
      end
      if seen_low = 0
        let low = -span
      end
    end
    let trial = (low + high) / 2
    alterparam dtrial = $&trial
    let outlast = -1
    let tend = 0
    reset
    tran 0.5n 311n 0 2n

    * count a transient that stopped early as a failed trial, not as a decision
    let tend = time[length(time) - 1]
    if tend > 310n
      let outlast = v(out)[length(v(out)) - 1]
    end
    set out_trial = $&outlast
    if $out_trial < 0
      let failed = failed + 1
      echo "error: the transient of trial $&trial V stopped at $&tend s"
    end

    * read the held difference 1.25 ns before the second step's sample rises
    linearize v(rep_outp) v(rep_outn)
    let held = v(rep_outp)[560] - v(rep_outn)[560]
    set held_trial = $&held
    setplot const
    destroy all
    if $out_trial > $&half
      let high = trial
      let held_high = $held_trial - $vthr_ladder
      let seen_high = 1
    else
      let low = trial
      let held_low = $held_trial - $vthr_ladder
      let seen_low = 1
    end
    echo "first step $previous V, halving $&step: trial $&trial V, held $held_trial V, out $out_trial V"
    let step = step + 1
  end
  if seen_low = 1 & seen_high = 1
    let trip = 1000 * (held_low + held_high) / 2
    if side = 0
      let trip_above = trip
      let centre = (low + high) / 2
    else
      let trip_below = trip
    end
    let found = found + 1
    echo "trip point after $previous V: $&trip mV"
  else
    echo "error: after a first step at $previous V the comparator does not flip between -5 mV and +5 mV"
  end
  let side = side + 1
end

* print the figures only when both searches bisected and every transient finished
if found = 2 & failed = 0
  let offset = (trip_above + trip_below) / 2
  let offset_abs = abs(trip_above)
  if abs(trip_below) > offset_abs
    let offset_abs = abs(trip_below)
  end
  let memory = abs(trip_above - trip_below)
  echo "offset_mv = $&offset"
  echo "offset_abs_mv = $&offset_abs"
  echo "memory_mv = $&memory"
else
  echo "error: a trip point was not found, so no offset is printed"
end
.endc
.end
