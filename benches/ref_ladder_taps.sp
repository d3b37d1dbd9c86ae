* ref_ladder tap voltages and threshold ratio

* reference through its source resistance
.param rvref=1k
VDD vdd 0 {vdd}
VREF ref 0 1.0
RREF ref vref {rvref}

* enable as the core drives it
VEN en 0 {vdd}
VENB enb 0 0

XLAD vref vcm vtp vtn vip vin en enb vdd 0 ref_ladder

.control
set num_threads=1
op

* threshold, input and the error of their ratio against 3
let vthr = v(vtp) - v(vtn)
let vdiff = v(vip) - v(vin)
let vthr_mv = 1000*vthr
let vin_mv = 1000*vdiff
let vcm_v = v(vcm)
let ratio_error_pct = 100*(vthr/(3*vdiff) - 1)
echo "vthr_mv = $&vthr_mv"
echo "vin_mv = $&vin_mv"
echo "vcm_v = $&vcm_v"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
