* ac bench: device under test and next stage
* Both ac decks include this first, so that every mismatch draw lands on the same device.
XCORE vref inp inn outp outn aen code5 code4 code3 code2 code1 code0
+ rep_rst rep_ofs rep_int cmp_smp cmp_clk cmp vcm vbn vbp vbc ena enb vdd 0 core
XLOAD outp outn lp ln lp ln vcm vbn vbp vbc ena enb vddb 0 gm_cell
* damping cell of the next stage, so that the load's outputs have a DC path
XLOADR lp ln ln lp ln lp vcm vbn vbp vbc ena enb vddb 0 gm_cell
XLC lp ln cap_cmim w=30u l=30u
XLCP lp 0 cap_cmim w=15u l=15u
XLCN ln 0 cap_cmim w=15u l=15u
