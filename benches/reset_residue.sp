* replica reset residue
.include $ROOT/cells/replica.sp

* supply, reference, ladder and bias
VDD vdd 0 {vdd}
VREF ref 0 1.0
.param rvref=1k
RREF ref vref {rvref}
VEN en_src 0 {vdd}
XBEN en en_src vdd 0 sg13g2_buf_1
XIEN enb en vdd 0 sg13g2_inv_1
XRBUF vref vlad vlad en enb vdd 0 ref_buffer
XLAD vlad vcm vtp vtn vip vin en enb vdd 0 ref_ladder
IREF vdd iref 10u
VC1 code_hi 0 {vdd}
VC0 code_lo 0 0
XB5 c5 code_lo vdd 0 sg13g2_buf_1
XB4 c4 code_hi vdd 0 sg13g2_buf_1
XB3 c3 code_lo vdd 0 sg13g2_buf_1
XB2 c2 code_hi vdd 0 sg13g2_buf_1
XB1 c1 code_hi vdd 0 sg13g2_buf_1
XB0 c0 code_lo vdd 0 sg13g2_buf_1
XDAC iref c5 c4 c3 c2 c1 c0 vbn vbp vbc en enb vdd 0 tail_dac

* precharge of C_R to the full comparison swing through a kit transmission gate
VPP pre_p 0 {0.7+0.125}
VPN pre_n 0 {0.7-0.125}
XNPP pre_p pre rep_outp 0 sg13_lv_nmos w=8u l=0.5u ng=2
XPPP pre_p preb rep_outp vdd sg13_lv_pmos w=8u l=0.3u ng=2
XNPN pre_n pre rep_outn 0 sg13_lv_nmos w=8u l=0.5u ng=2
XPPN pre_n preb rep_outn vdd sg13_lv_pmos w=8u l=0.3u ng=2

* controls: precharge until 20 ns, reset for p0 and p1 from 31.25 ns
.param tper=31.25n
VPRE pre_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
VRST rst_src 0 pwl(0 0 {tper} 0 {tper+0.1n} {vdd} {3*tper} {vdd} {3*tper+0.1n} 0)
VOFS ofs_src 0 0
VINT int_src 0 0
XBP pre pre_src vdd 0 sg13g2_buf_4
XIP preb pre vdd 0 sg13g2_inv_4
XBR rst rst_src vdd 0 sg13g2_buf_4
XIR rstb rst vdd 0 sg13g2_inv_4
XBO ofs ofs_src vdd 0 sg13g2_buf_4
XIO ofsb ofs vdd 0 sg13g2_inv_4
XBI int int_src vdd 0 sg13g2_buf_4
XII intb int vdd 0 sg13g2_inv_4

* replica
XREP vip vin vcm rep_outp rep_outn cellp celln cellp celln rst rstb ofs ofsb int intb vbn vbp vbc en enb vdd 0 replica
XWP rep_outp 0 cparasitic c=20f
XWN rep_outn 0 cparasitic c=20f

.control
set num_threads=1
option method=gear reltol=1e-4

* run the precharge and the two-period reset
tran 0.1n 100n
let swing = v(rep_outp) - v(rep_outn)
meas tran swing_v find swing at=25n
let preset = v(vin) - v(vip)
meas tran preset_v find preset at=96n
meas tran swing_end_v find swing at=96n
let residue_v = swing_end_v - preset_v
let swing_mv = 1000 * swing_v
* the row bounds the size of the residue, either sign
let residue_mv = 1000 * abs(residue_v)
echo "swing before reset: $&swing_mv mV"
if swing_mv > 240
  echo "residue_mv = $&residue_mv"
else
  echo "error: C_R was not driven to the full swing before the reset, so no residue is printed"
end
.endc
.end
