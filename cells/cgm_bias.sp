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

* start-up kick, precharged while EN is low
* KICK is charged while EN is low and pulls VBP down once EN rises. The core current then
* discharges it through XMN4, after which no branch of the kick conducts.
* The enable switch sits above XMN2, so KICK keeps its charge when EN rises and the kick acts.
* NS then jumps from VSS towards VBP and lifts KICK through XMN2's channel, to 1.50 V for about
* 11 ns at fast_cold, until XMN4 discharges it.
XMP2 KICK EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ precharge switch
XMN3 VBP EN NS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1    $ opens the kick path in power-down, long L for leakage
XMN2 NS KICK VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1    $ weak, 1/L limits the kick current
XMN4 KICK VBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1   $ discharges KICK within ns once VBN is up
.ends cgm_bias
