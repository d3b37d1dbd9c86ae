logic bench, searches: cal_sar in d_cosim around the model replica and comparator
.include $SIGNOFF_HEADER
.include $ROOT/benches/logic_model.inc
.include logic_stimulus.inc

* supply, common mode and comparison threshold
VDD vdd 0 {vdd}
VCM vcm 0 0.7
VTP vtp 0 {0.7+vth/2}
VTN vtn 0 {0.7-vth/2}

* free-running clock, gated while it is low
VCLK clk_run 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
BCLK clk 0 V = V(clk_run) * V(clk_gate)

* replica and comparator
* Gm is stepped through the replica's input level VIP-VIN (logic_stimulus.inc) between searches,
* because the integrated voltage is proportional to Gm times VIP-VIN and the model is held fixed.
XREP vip vin vcm outp outn rep_rst rep_ofs rep_int code5 code4 code3 code2 code1 code0 vdd 0 replica_model
NCMP outp outn vtp vtn cmp vdd cmp_fit

* cal_sar in d_cosim
.include $ROOT/benches/cal_sar_cosim.inc

.control
set num_threads=1
pre_osdi gm_cell.osdi
pre_osdi comparator.osdi
save clk rst_n en code5 code4 code3 code2 code1 code0 done aen rep_rst rep_ofs rep_int cmp_smp cmp_clk
tran 0.2n $&tstop 0 2n

* every saved signal, one time column
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata logic_search.txt clk rst_n en code5 code4 code3 code2 code1 code0 done aen rep_rst rep_ofs rep_int cmp_smp cmp_clk
let points = length(clk)
echo "search_points = $&points"
.endc
.end
