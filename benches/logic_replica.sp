logic bench, replica characterisation: integrated voltage at every code
.include $SIGNOFF_HEADER
.include $ROOT/benches/logic_model.inc
.param tclk=31.25n tedge=50p
.param tsar={5*tclk}
.param vin_ref=41.6m
.csparam vin_level={vin_ref}

* supply, common mode and the reference input level
VDD vdd 0 {vdd}
VCM vcm 0 0.7
VIP vip 0 {0.7+vin_ref/2}
VIN vin 0 {0.7-vin_ref/2}

* one SAR step per code, as cal_sar times it: reset in p0 and p1, offset in p2, integrate in p3, hold in p4
VRST rst 0 pulse(0 {vdd} 0 {tedge} {tedge} {2*tclk-tedge} {tsar})
VOFS ofs 0 pulse(0 {vdd} {2*tclk} {tedge} {tedge} {tclk-tedge} {tsar})
VINT int 0 pulse(0 {vdd} {3*tclk} {tedge} {tedge} {tclk-tedge} {tsar})

* code c in step c
VC0 c0 0 pulse(0 {vdd} {1*tsar} {tedge} {tedge} {1*tsar-tedge} {2*tsar})
VC1 c1 0 pulse(0 {vdd} {2*tsar} {tedge} {tedge} {2*tsar-tedge} {4*tsar})
VC2 c2 0 pulse(0 {vdd} {4*tsar} {tedge} {tedge} {4*tsar-tedge} {8*tsar})
VC3 c3 0 pulse(0 {vdd} {8*tsar} {tedge} {tedge} {8*tsar-tedge} {16*tsar})
VC4 c4 0 pulse(0 {vdd} {16*tsar} {tedge} {tedge} {16*tsar-tedge} {32*tsar})
VC5 c5 0 pulse(0 {vdd} {32*tsar} {tedge} {tedge} {32*tsar-tedge} {64*tsar})

XREP vip vin vcm outp outn rst ofs int c5 c4 c3 c2 c1 c0 vdd 0 replica_model

.control
set num_threads=1
pre_osdi gm_cell.osdi
pre_osdi comparator.osdi
save outp outn
tran 0.2n 10u 0 1n

* integrated voltage at the end of each p4, where cal_sar reads the comparator
let diff = v(outp) - v(outn)
let index = 0
while index < 64
  let at = (index + 1) * 5 * 31.25e-9 - 1e-9
  meas tran vint find diff at=$&at
  echo "vint_$&index = $&vint"
  let vint = -1
  let index = index + 1
end
echo "vin_ref = $&vin_level"
.endc
.end
