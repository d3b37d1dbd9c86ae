* two-finger pair and a shorted dummy, written for the finger merger's tests
.subckt pair INP INN OUTP OUTN VSS
X0 OUTP INP tail VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 tail INP OUTP VSS sg13_lv_nmos ad=3p pd=8u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X2 OUTN INN tail VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=0.5u pre_layout=0
X3 tail VSS tail VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.5u pre_layout=0
X4 OUTP INP tail VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
Cw0 OUTP VSS 1e-15
Cw1 VSS OUTP 2.5f
Cw2 OUTN OUTN 7f
Cw3 INP OUTN 4e-16
.ends pair
