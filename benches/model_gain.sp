model bench, replica integration of the model at the code of code.inc
* source resistance at VREF, ahead of the header so that a corner that sets rvref wins
.param rvref=1k
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/model/replica.sp
.include model_params.inc
.include code.inc
.csparam vsup={vdd}
.param tclk=31.25n tedge=100p

VDD vdd 0 {vdd}

* buffer and ladder from the reference through rvref, as in the IP, so that the replica loads its taps
VREFS vrefs 0 1.0
RREF vrefs vref {rvref}
VENA ena 0 {vdd}
VENB enb 0 0
XRBUF vref vlad vlad ena enb vdd 0 ref_buffer
XLAD vlad vcm vtp vtn vip vin ena enb vdd 0 ref_ladder

* one search step as cal_sar times it: reset in p0 and p1, offset in p2, reference in p3, hold in p4
VRST rst 0 pwl(0 {vdd} {2*tclk} {vdd} {2*tclk+tedge} 0)
VOFS ofs 0 pwl(0 0 {2*tclk} 0 {2*tclk+tedge} {vdd} {3*tclk} {vdd} {3*tclk+tedge} 0)
VINT int 0 pwl(0 0 {3*tclk} 0 {3*tclk+tedge} {vdd} {4*tclk} {vdd} {4*tclk+tedge} 0)

* the code's bits
VC5 c5 0 {bit5*vdd}
VC4 c4 0 {bit4*vdd}
VC3 c3 0 {bit3*vdd}
VC2 c2 0 {bit2*vdd}
VC1 c1 0 {bit1*vdd}
VC0 c0 0 {bit0*vdd}

XREP vip vin vcm repp repn rst ofs int c5 c4 c3 c2 c1 c0 vdd 0 replica_model
+ ron={switch_ron} cswitch={switch_cap} cswitch_on={switch_on_cap} cpreset={preset_cap}

.control
pre_osdi gm_cell.osdi
pre_osdi comparator.osdi
set num_threads=1
tran 0.1n 150n 0 0.5n

* swing and threshold where cal_sar strobes the comparator, in the second half of p4, and the swing
* at the end of the reference period, 0.1 ns before INT falls through half the supply, where the ac
* bench reads the transistors' replica
let swing = v(repp) - v(repn)
let threshold = v(vtp) - v(vtn)
let input = v(vip) - v(vin)
meas tran vrep find swing at=140n
meas tran vthr find threshold at=140n
meas tran vint find swing at=124.95n
meas tran vin find input at=140n
let vrep_mv = vrep * 1e3
let vthr_mv = vthr * 1e3
let vint_mv = vint * 1e3
let vin_mv = vin * 1e3
echo "vrep_mv = $&vrep_mv"
echo "vthr_mv = $&vthr_mv"
echo "vint_mv = $&vint_mv"
echo "vin_mv = $&vin_mv"
.endc
.end
