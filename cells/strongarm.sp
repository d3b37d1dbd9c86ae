* strongarm

.subckt strongarm INP INN CLK OUT VDD VSS

* buffer the clock
XBCK CLKI CLK VDD VSS sg13g2_buf_4

* tail and input pair
XMT TAIL CLKI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; weak, so the pair draws its channel charge over 0.5 ns
XM1 X1 INP TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=2 ; 4 um2, 2.8 mV divided by the preamplifier gain
XM2 X2 INN TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=2

* cross-coupled latch
XM3 O1 O2 X1 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; 3 um2, divided by the pair gain
XM4 O2 O1 X2 VSS sg13_lv_nmos w=6u l=0.5u ng=2
XM5 O1 O2 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 ; 2 um2, 2.2 mV before the pair gain
XM6 O2 O1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2

* precharge to VDD while CLK is low
XMR1 X1 CLKI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMR2 X2 CLKI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMR3 O1 CLKI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMR4 O2 CLKI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* equal loads on O1 and O2
* The NAND latch loaded O1 and O2 by gate capacitances that depend on its held state, so it
* favoured its last decision by about 0.6 mV at the replica. The inverters load both alike.
XIS S O1 VDD VSS sg13g2_inv_1
XIR R O2 VDD VSS sg13g2_inv_1

* SR latch, O1 falls first when INP > INN
XNS OUTB S OUT VDD VSS sg13g2_nor2_1
XNR OUT R OUTB VDD VSS sg13g2_nor2_1

.ends strongarm
