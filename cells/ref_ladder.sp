* ref_ladder

.subckt ref_ladder VREF VCM VTP VTN VIP VIN EN ENB VDD VSS

* top segment, trims VCM to 0.70 V with VREF driven by ref_buffer
* Units are 2 um wide, so the string draws about 70 uA and VCM settles from either rail in
* about half the time of 1 um units. ref_buffer supplies that current from VDD, so no source
* resistance drops it and the top segment is trimmed for none.
XRTOP VREF NT0 VSS rppd w=2u l=3.45u b=0
XRT1 NT0 NT1 VSS rppd w=2u l=3.45u b=0
XRT2 NT1 NT2 VSS rppd w=2u l=3.45u b=0
XRT3 NT2 NT3 VSS rppd w=2u l=3.45u b=0
XRT4 NT3 VTP VSS rppd w=2u l=3.45u b=0

* threshold and input taps, 4:2:2:4 units so VTP-VTN = 3 (VIP-VIN)
* The replica ramps from its preset -(VIP-VIN) to VTP-VTN. At this ratio the larger input has not
* yet compressed the triplet's Gm (doc/notes/droop_against_loss.md).
XRA1 VTP NA1 VSS rppd w=2u l=2u b=0
XRA2 NA1 NA2 VSS rppd w=2u l=2u b=0
XRA3 NA2 NA3 VSS rppd w=2u l=2u b=0
XRA4 NA3 VIP VSS rppd w=2u l=2u b=0
XRB1 VIP NB1 VSS rppd w=2u l=2u b=0
XRB2 NB1 VCM VSS rppd w=2u l=2u b=0
XRC1 VCM NC1 VSS rppd w=2u l=2u b=0
XRC2 NC1 VIN VSS rppd w=2u l=2u b=0
XRD1 VIN ND1 VSS rppd w=2u l=2u b=0
XRD2 ND1 ND2 VSS rppd w=2u l=2u b=0
XRD3 ND2 ND3 VSS rppd w=2u l=2u b=0
XRD4 ND3 VTN VSS rppd w=2u l=2u b=0

* bottom segment, 27 units
XRE1 VTN NE1 VSS rppd w=2u l=2u b=0
XRE2 NE1 NE2 VSS rppd w=2u l=2u b=0
XRE3 NE2 NE3 VSS rppd w=2u l=2u b=0
XRE4 NE3 NE4 VSS rppd w=2u l=2u b=0
XRE5 NE4 NE5 VSS rppd w=2u l=2u b=0
XRE6 NE5 NE6 VSS rppd w=2u l=2u b=0
XRE7 NE6 NE7 VSS rppd w=2u l=2u b=0
XRE8 NE7 NE8 VSS rppd w=2u l=2u b=0
XRE9 NE8 NE9 VSS rppd w=2u l=2u b=0
XRE10 NE9 NE10 VSS rppd w=2u l=2u b=0
XRE11 NE10 NE11 VSS rppd w=2u l=2u b=0
XRE12 NE11 NE12 VSS rppd w=2u l=2u b=0
XRE13 NE12 NE13 VSS rppd w=2u l=2u b=0
XRE14 NE13 NE14 VSS rppd w=2u l=2u b=0
XRE15 NE14 NE15 VSS rppd w=2u l=2u b=0
XRE16 NE15 NE16 VSS rppd w=2u l=2u b=0
XRE17 NE16 NE17 VSS rppd w=2u l=2u b=0
XRE18 NE17 NE18 VSS rppd w=2u l=2u b=0
XRE19 NE18 NE19 VSS rppd w=2u l=2u b=0
XRE20 NE19 NE20 VSS rppd w=2u l=2u b=0
XRE21 NE20 NE21 VSS rppd w=2u l=2u b=0
XRE22 NE21 NE22 VSS rppd w=2u l=2u b=0
XRE23 NE22 NE23 VSS rppd w=2u l=2u b=0
XRE24 NE23 NE24 VSS rppd w=2u l=2u b=0
XRE25 NE24 NE25 VSS rppd w=2u l=2u b=0
XRE26 NE25 NE26 VSS rppd w=2u l=2u b=0
XRE27 NE26 FOOT VSS rppd w=2u l=2u b=0

* foot switch
XMF FOOT EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; about 150 Ohm at slow_cold, 10 mV of the string

* tap decoupling
XCTP VTP VSS cap_cmim w=36u l=36u ; 2 pF, holds VTP against cmp_front's 1.5 pF at reset
XCTN VTN VSS cap_cmim w=36u l=36u
XCIP VIP VSS cap_cmim w=36u l=36u ; 2 pF, the cell gates draw about 1% of it
XCIN VIN VSS cap_cmim w=36u l=36u
XCCM VCM VSS cap_cmim w=50u l=50u ; 4 pF, replica resets and every cell's CMFB reference

.ends ref_ladder
