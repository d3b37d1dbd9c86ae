model bench, response of the model filter at the code of code.inc
.include $SIGNOFF_HEADER
.include model_params.inc
.include code.inc
.include $ROOT/model/filter_cell.sp
.include $ROOT/cells/biquad.sp
.include $ROOT/cells/filter.sp
.csparam vsup={vdd}

VDD vdd 0 {vdd}
VCM vcm 0 {ladder_vcm}

* bias and enable ports, unused by the model cells
VBN vbn 0 0
VBP vbp 0 0
VBC vbc 0 0
VEN en 0 {vdd}
VENB enb 0 0

* differential input at the previous stage's common mode, 200 Ohm a side
VCMO cmo 0 0.70
VDIFF vd 0 dc 0 ac 1
EINP inps cmo vd 0 0.5
EINN inns cmo vd 0 -0.5
RINP inps inp 200
RINN inns inn 200

* filter and the next stage's input, as in the ac bench
XFLT inp inn outp outn vcm vbn vbp vbc en enb vdd 0 filter
XLOAD outp outn lp ln lp ln vcm vbn vbp vbc en enb vdd 0 gm_cell
XLOADR lp ln ln lp ln lp vcm vbn vbp vbc en enb vdd 0 gm_cell
XLC lp ln cap_cmim w=30u l=30u
XLCP lp 0 cap_cmim w=15u l=15u
XLCN ln 0 cap_cmim w=15u l=15u

.control
pre_osdi gm_cell.osdi
set num_threads=1
ac dec 40 1meg 1g
let gain_db = vdb(outp, outn)
let phase_rad = cph(v(outp) - v(outn))
wrdata model_response.txt gain_db phase_rad
.endc
.end
