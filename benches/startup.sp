* startup bench
.include $ROOT/cells/biquad.sp
.include $ROOT/cells/filter.sp
.include $ROOT/cells/replica.sp
.include $ROOT/cells/core.sp
.option method=gear reltol=1e-4
.csparam vsup={vdd}
.param tstop=1u
.csparam tstop={tstop}

* IP supply, and a separate bench supply for the drivers and the loads
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* reference and input at rest, one set of resistors a copy
VREFS vrefs 0 1.0
.param rvref=1k
VCMO cmo 0 0.70

* enable through kit buffers, 100 ps edges
VEN en_src 0 pwl(0 0 1n 0 1.1n {vdd})

* digital inputs at code 32 in both copies
* cal_sar loads code 100000 at the clock edge where AEN rises, so the core never runs enabled at
* another code before the search. Copies at code 0 no longer stand for a state of the IP.
VRST rep_rst 0 {vdd}
VLOW low 0 0
VC5 code5 0 {vdd}

* copy started from VDD at code 32
XBEN_HI aen_hi en_src vddb 0 sg13g2_buf_1
RREF_HI vrefs vref_hi {rvref}
RINP_HI cmo inp_hi 200
RINN_HI cmo inn_hi 200
XCORE_HI vref_hi inp_hi inn_hi outp_hi outn_hi aen_hi code5 low low low low low
+ rep_rst low low low low cmp_hi vcm_hi vbn_hi vbp_hi vbc_hi ena_hi enb_hi vdd 0 core
XLOAD_HI outp_hi outn_hi lp_hi ln_hi lp_hi ln_hi vcm_hi vbn_hi vbp_hi vbc_hi
+ ena_hi enb_hi vddb 0 gm_cell
* damping cell of the next stage, so that the load's outputs have a DC path
XLOADR_HI lp_hi ln_hi ln_hi lp_hi ln_hi lp_hi vcm_hi vbn_hi vbp_hi vbc_hi
+ ena_hi enb_hi vddb 0 gm_cell
XLC_HI lp_hi ln_hi cap_cmim w=30u l=30u
XLCP_HI lp_hi 0 cap_cmim w=15u l=15u
XLCN_HI ln_hi 0 cap_cmim w=15u l=15u

* copy started from VSS at code 32
XBEN_LO aen_lo en_src vddb 0 sg13g2_buf_1
RREF_LO vrefs vref_lo {rvref}
RINP_LO cmo inp_lo 200
RINN_LO cmo inn_lo 200
XCORE_LO vref_lo inp_lo inn_lo outp_lo outn_lo aen_lo code5 low low low low low
+ rep_rst low low low low cmp_lo vcm_lo vbn_lo vbp_lo vbc_lo ena_lo enb_lo vdd 0 core
XLOAD_LO outp_lo outn_lo lp_lo ln_lo lp_lo ln_lo vcm_lo vbn_lo vbp_lo vbc_lo
+ ena_lo enb_lo vddb 0 gm_cell
* damping cell of the next stage, so that the load's outputs have a DC path
XLOADR_LO lp_lo ln_lo ln_lo lp_lo ln_lo lp_lo vcm_lo vbn_lo vbp_lo vbc_lo
+ ena_lo enb_lo vddb 0 gm_cell
XLC_LO lp_lo ln_lo cap_cmim w=30u l=30u
XLCP_LO lp_lo 0 cap_cmim w=15u l=15u
XLCN_LO ln_lo 0 cap_cmim w=15u l=15u

* filter, replica and bias nodes at the rails before EN rises
.ic v(outp_hi)={vdd} v(outn_hi)={vdd} v(xcore_hi.xflt.xb1.n1p)={vdd} v(xcore_hi.xflt.xb1.n1n)={vdd} v(xcore_hi.xflt.midp)={vdd} v(xcore_hi.xflt.midn)={vdd}
+ v(xcore_hi.xflt.xb2.n1p)={vdd} v(xcore_hi.xflt.xb2.n1n)={vdd} v(xcore_hi.repp)={vdd} v(xcore_hi.repn)={vdd} v(vbn_hi)={vdd} v(vbp_hi)={vdd}
+ v(vbc_hi)={vdd} v(xcore_hi.iref)={vdd} v(xcore_hi.xbias.vbn)={vdd} v(xcore_hi.xbias.vbp)={vdd} v(xcore_hi.xbias.kick)={vdd} v(xcore_hi.xbias.nr)={vdd} v(xcore_hi.xbias.ns)={vdd}
+ v(xcore_hi.xbias.nv)={vdd} v(xcore_hi.repcp)={vdd} v(xcore_hi.repcn)={vdd}
.ic v(outp_lo)=0 v(outn_lo)=0 v(xcore_lo.xflt.xb1.n1p)=0 v(xcore_lo.xflt.xb1.n1n)=0 v(xcore_lo.xflt.midp)=0 v(xcore_lo.xflt.midn)=0
+ v(xcore_lo.xflt.xb2.n1p)=0 v(xcore_lo.xflt.xb2.n1n)=0 v(xcore_lo.repp)=0 v(xcore_lo.repn)=0 v(vbn_lo)=0 v(vbp_lo)=0
+ v(vbc_lo)=0 v(xcore_lo.iref)=0 v(xcore_lo.xbias.vbn)=0 v(xcore_lo.xbias.vbp)=0 v(xcore_lo.xbias.kick)=0 v(xcore_lo.xbias.nr)=0 v(xcore_lo.xbias.ns)=0
+ v(xcore_lo.xbias.nv)=0 v(xcore_lo.repcp)=0 v(xcore_lo.repcn)=0

.control
set num_threads=1
save v(xcore_hi.xflt.xb1.n1p) v(xcore_hi.xflt.xb1.n1n) v(xcore_hi.xflt.midp) v(xcore_hi.xflt.midn) v(xcore_hi.xflt.xb2.n1p) v(xcore_hi.xflt.xb2.n1n)
save v(outp_hi) v(outn_hi) v(xcore_hi.repp) v(xcore_hi.repn) v(xcore_hi.repcp) v(xcore_hi.repcn)
save v(vbn_hi) v(vbp_hi) v(vbc_hi) v(vcm_hi) v(xcore_hi.iref) v(xcore_hi.xbias.vbn)
save v(xcore_hi.xbias.vbp) v(aen_hi)
save v(xcore_lo.xflt.xb1.n1p) v(xcore_lo.xflt.xb1.n1n) v(xcore_lo.xflt.midp) v(xcore_lo.xflt.midn) v(xcore_lo.xflt.xb2.n1p) v(xcore_lo.xflt.xb2.n1n)
save v(outp_lo) v(outn_lo) v(xcore_lo.repp) v(xcore_lo.repn) v(xcore_lo.repcp) v(xcore_lo.repcn)
save v(vbn_lo) v(vbp_lo) v(vbc_lo) v(vcm_lo) v(xcore_lo.iref) v(xcore_lo.xbias.vbn)
save v(xcore_lo.xbias.vbp) v(aen_lo)
tran 0.5n $&tstop 0 1n

* common modes and bias lines of every copy
let cm_b1n1_hi = (v(xcore_hi.xflt.xb1.n1p) + v(xcore_hi.xflt.xb1.n1n))/2
let cm_b1n2_hi = (v(xcore_hi.xflt.midp) + v(xcore_hi.xflt.midn))/2
let cm_b2n1_hi = (v(xcore_hi.xflt.xb2.n1p) + v(xcore_hi.xflt.xb2.n1n))/2
let cm_b2n2_hi = (v(outp_hi) + v(outn_hi))/2
let cm_rep_hi = (v(xcore_hi.repp) + v(xcore_hi.repn))/2
let cm_repcell_hi = (v(xcore_hi.repcp) + v(xcore_hi.repcn))/2
let line_vbn_hi = v(vbn_hi)
let line_vbp_hi = v(vbp_hi)
let line_vbc_hi = v(vbc_hi)
let line_vcm_hi = v(vcm_hi)
let line_iref_hi = v(xcore_hi.iref)
let line_bias_vbn_hi = v(xcore_hi.xbias.vbn)
let line_bias_vbp_hi = v(xcore_hi.xbias.vbp)
let line_aen_hi = v(aen_hi)
let cm_b1n1_lo = (v(xcore_lo.xflt.xb1.n1p) + v(xcore_lo.xflt.xb1.n1n))/2
let cm_b1n2_lo = (v(xcore_lo.xflt.midp) + v(xcore_lo.xflt.midn))/2
let cm_b2n1_lo = (v(xcore_lo.xflt.xb2.n1p) + v(xcore_lo.xflt.xb2.n1n))/2
let cm_b2n2_lo = (v(outp_lo) + v(outn_lo))/2
let cm_rep_lo = (v(xcore_lo.repp) + v(xcore_lo.repn))/2
let cm_repcell_lo = (v(xcore_lo.repcp) + v(xcore_lo.repcn))/2
let line_vbn_lo = v(vbn_lo)
let line_vbp_lo = v(vbp_lo)
let line_vbc_lo = v(vbc_lo)
let line_vcm_lo = v(vcm_lo)
let line_iref_lo = v(xcore_lo.iref)
let line_bias_vbn_lo = v(xcore_lo.xbias.vbn)
let line_bias_vbp_lo = v(xcore_lo.xbias.vbp)
let line_aen_lo = v(aen_lo)

* one file a node
wrdata startup_hi_cm_b1n1.txt cm_b1n1_hi
wrdata startup_hi_cm_b1n2.txt cm_b1n2_hi
wrdata startup_hi_cm_b2n1.txt cm_b2n1_hi
wrdata startup_hi_cm_b2n2.txt cm_b2n2_hi
wrdata startup_hi_cm_rep.txt cm_rep_hi
wrdata startup_hi_cm_repcell.txt cm_repcell_hi
wrdata startup_hi_vbn.txt line_vbn_hi
wrdata startup_hi_vbp.txt line_vbp_hi
wrdata startup_hi_vbc.txt line_vbc_hi
wrdata startup_hi_vcm.txt line_vcm_hi
wrdata startup_hi_iref.txt line_iref_hi
wrdata startup_hi_bias_vbn.txt line_bias_vbn_hi
wrdata startup_hi_bias_vbp.txt line_bias_vbp_hi
wrdata startup_hi_aen.txt line_aen_hi
wrdata startup_lo_cm_b1n1.txt cm_b1n1_lo
wrdata startup_lo_cm_b1n2.txt cm_b1n2_lo
wrdata startup_lo_cm_b2n1.txt cm_b2n1_lo
wrdata startup_lo_cm_b2n2.txt cm_b2n2_lo
wrdata startup_lo_cm_rep.txt cm_rep_lo
wrdata startup_lo_cm_repcell.txt cm_repcell_lo
wrdata startup_lo_vbn.txt line_vbn_lo
wrdata startup_lo_vbp.txt line_vbp_lo
wrdata startup_lo_vbc.txt line_vbc_lo
wrdata startup_lo_vcm.txt line_vcm_lo
wrdata startup_lo_iref.txt line_iref_lo
wrdata startup_lo_bias_vbn.txt line_bias_vbn_lo
wrdata startup_lo_bias_vbp.txt line_bias_vbp_lo
wrdata startup_lo_aen.txt line_aen_lo
.endc
.end
