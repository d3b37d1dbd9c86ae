* ref_buffer

.subckt ref_buffer VREF FB VOUT EN ENB VDD VSS

* error amplifier, NMOS pair because its inputs sit at 1.0 V with 1.14 V of supply
XM1 D1 FB S1 VSS sg13_lv_nmos w=4u l=2u ng=1 ; long for matching, the offset scales every tap alike
XM2 G VREF S2 VSS sg13_lv_nmos w=4u l=2u ng=1
XRS1 S1 TAIL VSS rppd w=0.5u l=17u b=0 ; degeneration, holds the unity-gain frequency under 10 MHz
XRS2 S2 TAIL VSS rppd w=0.5u l=17u b=0
XM3 D1 D1 VDD VDD sg13_lv_pmos w=64u l=1u ng=4 ; current density of XMP, so G sits near D1
XM4 G D1 VDD VDD sg13_lv_pmos w=64u l=1u ng=4
XRT TAIL NT VSS rppd w=0.5u l=42u b=0 ; about 20 uA at typ
XMT NT EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* pass device
XMP VOUT G VDD VDD sg13_lv_pmos w=128u l=0.13u ng=16 ; the ladder's 70 uA at 0.14 V across it, 1.14 V supply

* Miller compensation
XCC G VOUT cap_cmim w=25u l=25u ; 1 pF, 78 to 82 degrees with the ladder as load

* power-down
* The ladder top follows VREF through XMS while EN is low, so the taps wait at VREF with the foot
* open, as they did before the buffer, and the loop starts from the same state at every wake.
XMPD G EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS VOUT EN VREF VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends ref_buffer
