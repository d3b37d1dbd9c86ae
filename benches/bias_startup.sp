* bias_startup
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}

* enable through kit buffers, 100 ps edges
VEN en_src 0 pwl(0 0 0.2n 0 0.3n {vdd} 1.8u {vdd} 1.8001u 0)
XBEN en en_src vdd 0 sg13g2_buf_1
XIEN enb en vdd 0 sg13g2_inv_1

* three copies, started dead, from VSS and from VDD
VSA vdd vdda 0
XA iref_a en enb vdda 0 cgm_bias
VMA iref_a da 0
XDA da da 0 0 sg13_lv_nmos w=2u l=1u ng=1

VSB vdd vddb 0
XB iref_b en enb vddb 0 cgm_bias
VMB iref_b db 0
XDB db db 0 0 sg13_lv_nmos w=2u l=1u ng=1

VSC vdd vddc 0
XC iref_c en enb vddc 0 cgm_bias
VMC iref_c dc 0
XDC dc dc 0 0 sg13_lv_nmos w=2u l=1u ng=1

* 2 percent current step into copy A for the diode gm
ISTEP 0 da pwl(0 0 1.5u 0 1.501u 0.2u)

* bias resistor stand-in, same geometry as in the cell
VR rtop 0 0.1
XRS rtop 0 0 rppd w=1u l=23u b=1

* held during the operating point, not with uic, which left the kit's transistors with charges
* that did not match these voltages; the dead copy takes its power-down operating point
.ic v(xa.vbp)={vdd} v(xa.vbn)=0
.ic v(xb.vbp)=0 v(xb.vbn)=0 v(xb.kick)=0 v(xb.nr)=0 v(xb.ns)=0 v(xb.nv)=0
.ic v(xc.vbp)={vdd} v(xc.vbn)={vdd} v(xc.kick)={vdd} v(xc.nr)={vdd} v(xc.ns)={vdd} v(xc.nv)={vdd}

.csparam vsup={vdd}

.control
set num_threads=1
save i(vma) i(vmb) i(vmc) i(vsa) i(vsb) i(vsc) i(vr) v(da) v(en)
save v(vdda) v(iref_a) v(xa.vbn) v(xa.vbp) v(xa.nr) v(xa.kick) v(xa.ns) v(xa.nv)
save v(vddb) v(iref_b) v(xb.vbn) v(xb.vbp) v(xb.nr) v(xb.kick) v(xb.ns) v(xb.nv)
save v(vddc) v(iref_c) v(xc.vbn) v(xc.vbp) v(xc.nr) v(xc.kick) v(xc.ns) v(xc.nv)
tran 0.2n 2.4u 0 1n

* EN and every node of each copy, for scripts/bias_node_figures.py
wrdata bias_startup_all_en.txt v(en)
wrdata bias_startup_dead_supply.txt v(vdda)
wrdata bias_startup_dead_iref.txt v(iref_a)
wrdata bias_startup_dead_vbn.txt v(xa.vbn)
wrdata bias_startup_dead_vbp.txt v(xa.vbp)
wrdata bias_startup_dead_nr.txt v(xa.nr)
wrdata bias_startup_dead_kick.txt v(xa.kick)
wrdata bias_startup_dead_ns.txt v(xa.ns)
wrdata bias_startup_dead_nv.txt v(xa.nv)
wrdata bias_startup_vss_supply.txt v(vddb)
wrdata bias_startup_vss_iref.txt v(iref_b)
wrdata bias_startup_vss_vbn.txt v(xb.vbn)
wrdata bias_startup_vss_vbp.txt v(xb.vbp)
wrdata bias_startup_vss_nr.txt v(xb.nr)
wrdata bias_startup_vss_kick.txt v(xb.kick)
wrdata bias_startup_vss_ns.txt v(xb.ns)
wrdata bias_startup_vss_nv.txt v(xb.nv)
wrdata bias_startup_vdd_supply.txt v(vddc)
wrdata bias_startup_vdd_iref.txt v(iref_c)
wrdata bias_startup_vdd_vbn.txt v(xc.vbn)
wrdata bias_startup_vdd_vbp.txt v(xc.vbp)
wrdata bias_startup_vdd_nr.txt v(xc.nr)
wrdata bias_startup_vdd_kick.txt v(xc.kick)
wrdata bias_startup_vdd_ns.txt v(xc.ns)
wrdata bias_startup_vdd_nv.txt v(xc.nv)

* final currents before the step
meas tran ia_fin avg i(vma) from=1.3u to=1.45u
meas tran ib_fin avg i(vmb) from=1.3u to=1.45u
meas tran ic_fin avg i(vmc) from=1.3u to=1.45u
meas tran ten when v(en)=$&vsup/2 rise=1

* last time outside 1 percent, each start
let bad_a = abs(i(vma)/ia_fin - 1) > 0.01
let bad_b = abs(i(vmb)/ib_fin - 1) > 0.01
let bad_c = abs(i(vmc)/ic_fin - 1) > 0.01
let window = 1.45u gt time
let ta = vecmax(time*bad_a*window) - ten
let tb = vecmax(time*bad_b*window) - ten
let tc = vecmax(time*bad_c*window) - ten
let t_bias_dead_us = ta*1e6
let t_bias_vss_us = tb*1e6
let t_bias_vdd_us = tc*1e6
let t_bias_us = vecmax(ta)*1e6
if tb > ta
  let t_bias_us = tb*1e6
end
if tc*1e6 > t_bias_us
  let t_bias_us = tc*1e6
end

* diode gm from the step and the bias resistor
meas tran vd0 avg v(da) from=1.4u to=1.49u
meas tran vd1 avg v(da) from=1.7u to=1.79u
meas tran id1 avg i(vma) from=1.7u to=1.79u
meas tran ir avg i(vr) from=1.3u to=1.45u
let r_kohm = -0.1/ir/1e3
let gm_us = 0.2u/(vd1 - vd0)*1e6
let gm_r = gm_us*r_kohm*1e-3
let iref_ua = ia_fin*1e6
let iref_r2 = ia_fin*r_kohm*r_kohm*1e6

* power-down, EN low
meas tran idd_off avg i(vsa) from=2.2u to=2.4u
meas tran iref_off avg i(vmb) from=2.2u to=2.4u
let idd_off_na = idd_off*1e9
let iref_off_na = iref_off*1e9

echo "iref_ua = $&iref_ua"
let iref_vss_ua = ib_fin*1e6
echo "iref_vss_ua = $&iref_vss_ua"
echo "t_bias_dead_us = $&t_bias_dead_us"
echo "t_bias_vss_us = $&t_bias_vss_us"
echo "t_bias_vdd_us = $&t_bias_vdd_us"
echo "t_bias_us = $&t_bias_us"
echo "r_bias_kohm = $&r_kohm"
echo "gm_diode_us = $&gm_us"
echo "gm_r = $&gm_r"
echo "iref_r2 = $&iref_r2"
echo "idd_off_na = $&idd_off_na"
echo "iref_off_na = $&iref_off_na"
.endc
.end
