model bench, input-level sweep of the model filter at the code of code.inc
.include $SIGNOFF_HEADER
.include model_params.inc
.include code.inc
.include $ROOT/model/filter_cell.sp
.include $ROOT/cells/biquad.sp
.include $ROOT/cells/filter.sp
.csparam vsup={vdd}
.param vpp=0.1 ftone=4meg

VDD vdd 0 {vdd}
VCM vcm 0 {ladder_vcm}

* bias and enable ports, unused by the model cells
VBN vbn 0 0
VBP vbp 0 0
VBC vbc 0 0
VEN en 0 {vdd}
VENB enb 0 0

* differential tone at the previous stage's common mode, 200 Ohm a side
VINP inps 0 sin(0.70 {vpp/4} {ftone})
VINN inns 0 sin(0.70 {-vpp/4} {ftone})
RINP inps inp 200
RINN inns inn 200

* filter and the next stage's input, as in the ac bench
XFLT inp inn outp outn vcm vbn vbp vbc en enb vdd 0 filter
XLOAD outp outn lp ln lp ln vcm vbn vbp vbc en enb vdd 0 gm_cell
XLOADR lp ln ln lp ln lp vcm vbn vbp vbc en enb vdd 0 gm_cell
XLC lp ln cap_cmim w=30u l=30u
XLCP lp 0 cap_cmim w=15u l=15u
XLCN ln 0 cap_cmim w=15u l=15u

* Each run settles for two periods of the 4 MHz tone and keeps eight periods of the tone after them.
.control
pre_osdi gm_cell.osdi
set num_threads=1
foreach tone 4 36
  foreach level 100 150 200 250 300
    let fhz = $tone * 1e6
    let volts = $level * 1e-3
    alterparam ftone = $&fhz
    alterparam vpp = $&volts
    reset
    let period = 1 / ($tone * 1e6)
    let tstop = 500n + 8 * period
    let tstep = period / 256
    tran $&tstep $&tstop 0 $&tstep
    let vin = v(inp) - v(inn)
    let vout = v(outp) - v(outn)
    wrdata level_$tone+$level vin vout
    destroy all
  end
end
.endc
.end
