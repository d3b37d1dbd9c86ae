ref_buffer loop gain with the ladder as its load

* reference through its source resistance, rvref
.param rvref=1k
VDD vdd 0 {vdd}
VREFS vrefs 0 1.0
RREF vrefs vref {rvref}

* enabled as the core drives it
VEN en 0 {vdd}
VENB enb 0 0

* loop broken at the feedback gate, which draws no current, so the injected source gives the loop gain
XBUF vref fb vlad en enb vdd 0 ref_buffer
VINJ fb vlad dc 0 ac 1
XLAD vlad vcm vtp vtn vip vin en enb vdd 0 ref_ladder
XWLD vlad 0 cparasitic c=20f

.control
set num_threads=1
op
let vlad_v = v(vlad)
let vcm_v = v(vcm)
let vthr_mv = 1000*(v(vtp) - v(vtn))
let idd_ua = -1e6*i(vdd)
let iref_na = -1e9*i(vrefs)
echo "vlad_v = $&vlad_v"
echo "vcm_v = $&vcm_v"
echo "vthr_mv = $&vthr_mv"
echo "idd_ua = $&idd_ua"
echo "iref_na = $&iref_na"

* loop gain, unity-gain frequency and phase margin
ac dec 40 1k 1g
let loop = -v(vlad)/v(fb)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac dc_gain_db find loop_db at=1k
meas ac f_unity when loop_db=0
meas ac phase_unity find loop_deg when loop_db=0
let pm_deg = 180 + phase_unity
echo "pm_deg = $&pm_deg"
.endc
.end
