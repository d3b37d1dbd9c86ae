* cgm_bias
.subckt cgm_bias IREF EN ENB VDD VSS

* core pair, 1:4 with rppd degeneration
* gm1 = ln(4)/R to 1/R from weak to strong inversion, so the unit current tracks 1/R
XM1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1    $ gm/ID 7.7, 16 um2 so the pair's offset moves the current by under 1%
XM2 VBP VBN NR VSS sg13_lv_nmos w=16u l=4u ng=4    $ four fingers of XM1, K = 4
XR1 NR VSS VSS rppd w=1u l=23u b=1                 $ 12 kOhm typ, 10 uA at 0.12 V

* pmos mirror and IREF output
XM3 VBN VBP VDD VDD sg13_lv_pmos w=16u l=4u ng=4   $ VSG 0.65 V typ, leaves 0.3 V for XM2 at 1.14 V
XM4 VBP VBP VDD VDD sg13_lv_pmos w=16u l=4u ng=4   $ same as XM3
XM5 IREF VBP VDD VDD sg13_lv_pmos w=16u l=4u ng=4  $ same as XM3, drain near VBN into the tail_dac diode

* power-down clamps
XMP1 VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ switch, holds mirror off
XMN1 VBN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch, holds core off

* start-up kick
* KICK is held at VDD by XMP2 while VBN is low, so XMN2 pulls VBP down as soon as EN rises, and XMN4
* pulls KICK low once the core runs. No node of the kick floats, so none is lifted above VDD.
* XMN6 sends part of the kick into VBN, so VBN is fed while VBP falls and the mirror's channels and
* the VBN-VBP wiring cannot pull it below VSS.
XMP2 KICK VSS VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1   $ 0.36 to 0.90 uA, the only current left once the core runs
XMN2 VBP KICK NS VSS sg13_lv_nmos w=1u l=4u ng=1       $ takes VBP from VDD past the final point in about 50 ns
XMN3 NS EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1     $ enable, long L for leakage
XMN4 KICK VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1      $ half of W/L of XM1, trips well below the core current
XMN5 VSS NS VSS VSS sg13_lv_nmos w=1u l=1u ng=1       $ 15 fF on NS, so EN's edge lifts it by under 20 mV from VDD
XMN6 VBP KICK NV VSS sg13_lv_nmos w=0.5u l=4u ng=1     $ half of XMN2, into the XM1 diode
XMN7 NV EN VBN VSS sg13_lv_nmos w=0.3u l=0.5u ng=1     $ enable, as XMN3
XMN8 VSS KICK VSS VSS sg13_lv_nmos w=2u l=2u ng=1      $ about 40 fF on KICK, so EN's edge lifts it by about 20 mV
XMN9 VSS NV VSS VSS sg13_lv_nmos w=1u l=1u ng=1       $ as XMN5, for NV
.ends cgm_bias
