* gm_cell
.subckt gm_cell INP INN OUTP OUTN CMSP CMSN VCM VBN VBP VBC EN ENB VDD VSS

* triplet 24:1, 1:1, 1:24
* Outer pairs on a 6 um by 0.6 um unit, the large device as 24 fingers of the small one. The
* 3.6 um2 unit brings the cell's Gm sigma to 0.53% (note Cell matching).
XM1 DN INP XA VSS sg13_lv_nmos w=144u l=0.6u ng=24
XM2 DP INN XA VSS sg13_lv_nmos w=6u l=0.6u ng=1
* centre pair; L 0.4 um makes it linear enough for the weaker outer pairs to cancel its HD3.
* 5 um fingers keep its VGS low enough that the centre tail stays out of triode at slow_hot.
XM3 DN INP YC VSS sg13_lv_nmos w=10u l=0.4u ng=2
XM4 DP INN YC VSS sg13_lv_nmos w=10u l=0.4u ng=2
XM5 DN INP XB VSS sg13_lv_nmos w=6u l=0.6u ng=1
XM6 DP INN XB VSS sg13_lv_nmos w=144u l=0.6u ng=24

* lead capacitors on the unbalanced sources
* Inversion-mode gate capacitors set the pole-zero pair that cancels the cascode pole. Gate oxide
* was chosen over cap_cmim because it tracks the cascode's own capacitance over corners
* (note Lead capacitance of the unbalanced pairs). 67.6 um centres the typical excess phase.
XKA XA VBC XA VSS sg13_lv_nmos w=67.6u l=0.3u ng=26
XKB XB VBC XB VSS sg13_lv_nmos w=67.6u l=0.3u ng=26

* stacked tails, 10:55:10 units of the tail_dac diode
* Every unit is two parallel strings of two 0.96 um by 0.5 um devices in series (A on top, B below),
* which keeps the unit's W/L and quadruples its area. The centre pair carries 73% of the current.
XT1A XA VBN T1 VSS sg13_lv_nmos w=19.2u l=0.5u ng=20
XT1B T1 VBN VSS VSS sg13_lv_nmos w=19.2u l=0.5u ng=20
XT2A YC VBN T2 VSS sg13_lv_nmos w=105.6u l=0.5u ng=110
XT2B T2 VBN VSS VSS sg13_lv_nmos w=105.6u l=0.5u ng=110
XT3A XB VBN T3 VSS sg13_lv_nmos w=19.2u l=0.5u ng=20
XT3B T3 VBN VSS VSS sg13_lv_nmos w=19.2u l=0.5u ng=20

* cascodes
* gm/ID 22 at typ. They are three times the width that gain alone needs, so their VGS is about
* 45 mV lower and the pair drains sit higher. The outer pairs then keep their drain voltage at
* fast_hot, where the cell's excess phase follows their margin and not the cascodes' (note The
* fast_hot corner, Attempts at the group delay).
XC1 OUTN VBC DN VSS sg13_lv_nmos w=117u l=0.3u ng=39
XC2 OUTP VBC DP VSS sg13_lv_nmos w=117u l=0.3u ng=39

* code-tracking loads, about 75% of the side current
* gm/ID 10; L 2 um gives about 5 uS a side at typ
XL1 OUTN VBP VDD VDD sg13_lv_pmos w=91u l=2u ng=35
XL2 OUTP VBP VDD VDD sg13_lv_pmos w=91u l=2u ng=35

* cross-coupled pair
* Weak inversion, gm/ID 15 to 23. Its negative conductance cancels 33% (slow_hot, code 63) to 74%
* (fast_cold, code 0) of the cell's own differential output conductance, and its gm/ID rises when
* cold, so it is sized for fast_cold and not for slow_hot (doc/notes/cell_gain.md).
XX1 OUTN OUTP XS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XX2 OUTP OUTN XS VSS sg13_lv_nmos w=0.5u l=1u ng=1

* four tail units in series, about a quarter unit, so the pair follows the code
XX3 XS VBN XS1 VSS sg13_lv_nmos w=0.96u l=0.5u ng=1
XX4 XS1 VBN XS2 VSS sg13_lv_nmos w=0.96u l=0.5u ng=1
XX5 XS2 VBN XS3 VSS sg13_lv_nmos w=0.96u l=0.5u ng=1
XX6 XS3 VBN VSS VSS sg13_lv_nmos w=0.96u l=0.5u ng=1

* common-mode loads, three times the DDA diode
* gm/ID 10; L 0.75 um keeps the CMG pole well above the CM loop crossover (doc/notes/cm_phase_margin.md)
XF1 OUTN CMG VDD VDD sg13_lv_pmos w=18u l=0.75u ng=12
XF2 OUTP CMG VDD VDD sg13_lv_pmos w=18u l=0.75u ng=12

* difference-difference pairs
* gm/ID 17 at 5 uA per device
XD1 SA CMSP DS1 VSS sg13_lv_nmos w=1.5u l=0.3u ng=1
XD2 CMG VCM DS1 VSS sg13_lv_nmos w=1.5u l=0.3u ng=1
XD3 SA CMSN DS2 VSS sg13_lv_nmos w=1.5u l=0.3u ng=1
XD4 CMG VCM DS2 VSS sg13_lv_nmos w=1.5u l=0.3u ng=1
XD5 SA SA VDD VDD sg13_lv_pmos w=6u l=0.75u ng=4
XD6 CMG CMG VDD VDD sg13_lv_pmos w=6u l=0.75u ng=4

* pair tails with enable, three units each
XD7 DS1 EN DT1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XD8 DT1 VBN VSS VSS sg13_lv_nmos w=2.88u l=0.5u ng=3
XD9 DS2 EN DT2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XD10 DT2 VBN VSS VSS sg13_lv_nmos w=2.88u l=0.5u ng=3

* power-down pull-up of the common-mode gate
XE1 CMG EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends gm_cell
