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

* SR latch on equal pins, O1 falls first when INP > INN
XNS OUT O1 OUTB VDD VSS sg13g2_nand2_1
XNR OUTB O2 OUT VDD VSS sg13g2_nand2_1

.ends strongarm
