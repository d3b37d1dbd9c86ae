* tail_dac
.subckt tail_dac IREF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VBN VBP VBC EN ENB VDD VSS

* reference diode and mirrors
* 7:7 fingers of 1.5 um by 3 um, so the PMOS reference holds ten units of I_u = 1 uA.
* The 31 um2 devices keep the mirror's current sigma near 0.5%.
XR1 IREF IREF VSS VSS sg13_lv_nmos w=10.5u l=3u ng=7
XR2 VPR IREF VSS VSS sg13_lv_nmos w=10.5u l=3u ng=7
XR3 VPR VPR VDD VDD sg13_lv_pmos w=13u l=2u ng=10

* cascode gate of the unit sources
* One finger of XR1 (1.4 uA) into a narrow long diode puts VPC about 0.8 V below VDD, which
* leaves the unit sources 0.35 V.
XR4 VPC IREF VSS VSS sg13_lv_nmos w=1.5u l=3u ng=1
XR5 VPC VPC VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1

* offset of 15 units
* 15 + code spans 5.2:1 (note DAC range at slow_cold)
* unit source 1.3 um by 2 um at gm/ID 10, cascode L 0.5 um
XO1 SO VPR VDD VDD sg13_lv_pmos w=19.5u l=2u ng=15
XO2 VBN VPC SO VDD sg13_lv_pmos w=30u l=0.5u ng=15

* bit 0, 1 unit steered to VBN or dumped
XI0 CODEB0 CODE0 VDD VSS sg13g2_inv_1
XS0 S0 VPR VDD VDD sg13_lv_pmos w=1.3u l=2u ng=1
XK0 K0 VPC S0 VDD sg13_lv_pmos w=2u l=0.5u ng=1
XA0 VBN CODEB0 K0 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XB0 VSS CODE0 K0 VDD sg13_lv_pmos w=1u l=0.13u ng=1

* bit 1, 2 units steered to VBN or dumped
XI1 CODEB1 CODE1 VDD VSS sg13g2_inv_1
XS1 S1 VPR VDD VDD sg13_lv_pmos w=2.6u l=2u ng=2
XK1 K1 VPC S1 VDD sg13_lv_pmos w=4u l=0.5u ng=2
XA1 VBN CODEB1 K1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XB1 VSS CODE1 K1 VDD sg13_lv_pmos w=1u l=0.13u ng=1

* bit 2, 4 units steered to VBN or dumped
XI2 CODEB2 CODE2 VDD VSS sg13g2_inv_1
XS2 S2 VPR VDD VDD sg13_lv_pmos w=5.2u l=2u ng=4
XK2 K2 VPC S2 VDD sg13_lv_pmos w=8u l=0.5u ng=4
XA2 VBN CODEB2 K2 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XB2 VSS CODE2 K2 VDD sg13_lv_pmos w=2u l=0.13u ng=1

* bit 3, 8 units steered to VBN or dumped
XI3 CODEB3 CODE3 VDD VSS sg13g2_inv_1
XS3 S3 VPR VDD VDD sg13_lv_pmos w=10.4u l=2u ng=8
XK3 K3 VPC S3 VDD sg13_lv_pmos w=16u l=0.5u ng=8
XA3 VBN CODEB3 K3 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XB3 VSS CODE3 K3 VDD sg13_lv_pmos w=4u l=0.13u ng=1

* bit 4, 16 units steered to VBN or dumped
XI4 CODEB4 CODE4 VDD VSS sg13g2_inv_1
XS4 S4 VPR VDD VDD sg13_lv_pmos w=20.8u l=2u ng=16
XK4 K4 VPC S4 VDD sg13_lv_pmos w=32u l=0.5u ng=16
XA4 VBN CODEB4 K4 VDD sg13_lv_pmos w=8u l=0.13u ng=1
XB4 VSS CODE4 K4 VDD sg13_lv_pmos w=8u l=0.13u ng=1

* bit 5, 32 units steered to VBN or dumped
XI5 CODEB5 CODE5 VDD VSS sg13g2_inv_1
XS5 S5 VPR VDD VDD sg13_lv_pmos w=41.6u l=2u ng=32
XK5 K5 VPC S5 VDD sg13_lv_pmos w=64u l=0.5u ng=32
XA5 VBN CODEB5 K5 VDD sg13_lv_pmos w=16u l=0.13u ng=1
XB5 VSS CODE5 K5 VDD sg13_lv_pmos w=16u l=0.13u ng=1

* tail diode of 12 stacked units
* Stacked like the cell tails (two parallel strings of two 0.96 um by 0.5 um devices a unit, A on
* top), so the mirror ratio holds. The stacked tails of nine cells load VBN with about 11 pF, so
* the diode runs at twice the former DAC current, which settles a code step to 1% in about 70 ns.
XN1A VBN VBN NDM VSS sg13_lv_nmos w=23.04u l=0.5u ng=24
XN1B NDM VBN VSS VSS sg13_lv_nmos w=23.04u l=0.5u ng=24

* load replica for VBP
* 28 stacked tail units through a cascode into 37 load fingers, so the code-tracking loads carry
* about 75% of the side current and the CMFB loads the rest. The DDA's diode loads give the CM
* loop little gain, so this share sets the output common mode (0.70 V at typ with 37 fingers,
* 0.75 V with 34 and 0.66 V with 40). Nine cells put about 24 pF on
* VBP, so a full-scale step settles to 1% in 93 ns and the CMFB carries the error meanwhile.
XP1A RT VBN RTM VSS sg13_lv_nmos w=53.76u l=0.5u ng=56
XP1B RTM VBN VSS VSS sg13_lv_nmos w=53.76u l=0.5u ng=56
XP2 VBP VBC RT VSS sg13_lv_nmos w=24u l=0.3u ng=8
XP3 VBP VBP VDD VDD sg13_lv_pmos w=96.2u l=2u ng=37

* cascode replica for VBC
* Fed from VPR, not VBP, because a VBP feed let VBC and VBP latch at zero current.
* The narrow bottom diode runs in strong inversion, so its VGS rises when hot and offsets the
* falling VT of the fast corners (VBC 0.97 V at ff, 1.14 V, 85 C against 0.84 V with 1.5 um).
* The stack runs at 36 uA because only XQ1 lifts VBC back after the cells' common mode has
* pulled it down through the lead capacitors at start-up.
XQ1 VBC VPR VDD VDD sg13_lv_pmos w=46.8u l=2u ng=36
XQ2 VBC VBC QD VSS sg13_lv_nmos w=12u l=0.3u ng=4
XQ3 QD QD VSS VSS sg13_lv_nmos w=1.2u l=0.3u ng=2

* power-down clamps
XZ1 VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XZ2 VBC ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XZ3 VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XZ4 VPR EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XZ5 VPC EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends tail_dac
