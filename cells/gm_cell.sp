* gm_cell
.subckt gm_cell INP INN OUTP OUTN CMSP CMSN VCM VBN VBP VBC EN ENB VDD VSS

* triplet 24:1, 1:1, 1:24
* outer pairs weak inversion, gm/ID 23, fT 3.1 GHz; ratio from the HD3 sweep in doc/notes/triplet_ratio.md
XM1 DN INP XA VSS sg13_lv_nmos w=72u l=0.2u ng=24
XM2 DP INN XA VSS sg13_lv_nmos w=3u l=0.2u ng=1
* centre pair gm/ID 14, fT 8 GHz; two fingers, since wider centre devices raised HD3 tenfold
XM3 DN INP YC VSS sg13_lv_nmos w=6u l=0.2u ng=2
XM4 DP INN YC VSS sg13_lv_nmos w=6u l=0.2u ng=2
XM5 DN INP XB VSS sg13_lv_nmos w=3u l=0.2u ng=1
XM6 DP INN XB VSS sg13_lv_nmos w=72u l=0.2u ng=24

* lead capacitors on the unbalanced sources
* Inversion-mode gate capacitors (about 80 fF each) set the pole-zero pair that cancels the
* cascode pole. Gate oxide was chosen over cap_cmim because it tracks the cascode's own
* capacitance over corners (cap_cmim left 0.5 deg between typ and fast_cold).
XKA XA VBC XA VSS sg13_lv_nmos w=26u l=0.3u ng=10
XKB XB VBC XB VSS sg13_lv_nmos w=26u l=0.3u ng=10

* tails, 15:45:15 units of the tail_dac diode
* gm/ID 14, fT 2.3 GHz; the centre pair carries 60% of the current for Gm/ID (doc/notes/triplet_ratio.md)
XT1 XA VBN VSS VSS sg13_lv_nmos w=14.4u l=0.5u ng=15
XT2 YC VBN VSS VSS sg13_lv_nmos w=43.2u l=0.5u ng=45
XT3 XB VBN VSS VSS sg13_lv_nmos w=14.4u l=0.5u ng=15

* cascodes
* gm/ID 17, fT 4 GHz; wide for a low VDSAT, so the pair drains sit higher
XC1 OUTN VBC DN VSS sg13_lv_nmos w=39u l=0.3u ng=13
XC2 OUTP VBC DP VSS sg13_lv_nmos w=39u l=0.3u ng=13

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
