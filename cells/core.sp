* core
.subckt core VREF INP INN OUTP OUTN AEN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ REP_RST REP_OFS REP_INT CMP_SMP CMP_CLK CMP VCM VBN VBP VBC ENA ENB VDD VSS

* enable drivers
XENI ENBI AEN VDD VSS sg13g2_inv_1
XENA ENA ENBI VDD VSS sg13g2_inv_4
XENB ENB ENA VDD VSS sg13g2_inv_4

* code drivers
XCI5 C5B CODE5 VDD VSS sg13g2_inv_1
XCA5 C5 C5B VDD VSS sg13g2_inv_1
XCI4 C4B CODE4 VDD VSS sg13g2_inv_1
XCA4 C4 C4B VDD VSS sg13g2_inv_1
XCI3 C3B CODE3 VDD VSS sg13g2_inv_1
XCA3 C3 C3B VDD VSS sg13g2_inv_1
XCI2 C2B CODE2 VDD VSS sg13g2_inv_1
XCA2 C2 C2B VDD VSS sg13g2_inv_1
XCI1 C1B CODE1 VDD VSS sg13g2_inv_1
XCA1 C1 C1B VDD VSS sg13g2_inv_1
XCI0 C0B CODE0 VDD VSS sg13g2_inv_1
XCA0 C0 C0B VDD VSS sg13g2_inv_1

* replica and comparator phase drivers
XRI RSTB REP_RST VDD VSS sg13g2_inv_4
XRA RST RSTB VDD VSS sg13g2_inv_4
XOI OFSB REP_OFS VDD VSS sg13g2_inv_2
XOA OFS OFSB VDD VSS sg13g2_inv_2
XII INTB REP_INT VDD VSS sg13g2_inv_2
XIA INT INTB VDD VSS sg13g2_inv_2
XSI SMPB CMP_SMP VDD VSS sg13g2_inv_2
XSA SMP SMPB VDD VSS sg13g2_inv_2
XKI CLKCB CMP_CLK VDD VSS sg13g2_inv_1
XKA CLKC CLKCB VDD VSS sg13g2_inv_2

* bias, DAC and ladder
* The ladder draws its current from VDD through ref_buffer, so the VREF pin carries no DC
* current and the taps do not depend on the reference's source resistance.
XBIAS IREF ENA ENB VDD VSS cgm_bias
XDAC IREF C5 C4 C3 C2 C1 C0 VBN VBP VBC ENA ENB VDD VSS tail_dac
XRBUF VREF VLAD VLAD ENA ENB VDD VSS ref_buffer
XLAD VLAD VCM VTP VTN VIP VIN ENA ENB VDD VSS ref_ladder

* filter
XFLT INP INN OUTP OUTN VCM VBN VBP VBC ENA ENB VDD VSS filter

* replica and comparator
XREP VIP VIN VCM REPP REPN REPCP REPCN REPCP REPCN RST RSTB OFS OFSB INT INTB VBN VBP VBC ENA ENB VDD VSS replica
XFRONT REPP REPN VTP VTN VCM SMP SMPB CMPP CMPN VDD VSS cmp_front
XLATCH CMPP CMPN CLKC CMP VDD VSS strongarm

* bias line wiring estimates
XWBN VBN VSS cparasitic c=50f
XWBP VBP VSS cparasitic c=50f
XWBC VBC VSS cparasitic c=50f
XWCM VCM VSS cparasitic c=50f
XWLD VLAD VSS cparasitic c=20f
.ends core
