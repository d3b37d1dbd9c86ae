* cal_sar in d_cosim
* Every XSPICE bridge carries its own delay, because the defaults are 1 ns.
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_sar_cosim.vvp"] delay=10p
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p input_load=1f
AIN [clk rst_n en cmp load code_in5 code_in4 code_in3 code_in2 code_in1 code_in0]
+ [d_clk d_rst_n d_en d_cmp d_load d_code_in5 d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0] to_logic
ASAR [d_clk d_rst_n d_en d_cmp d_load d_code_in5 d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0] [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_aen d_rep_rst d_rep_ofs d_rep_int d_cmp_smp d_cmp_clk] cal_sar_logic
AOUT [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_aen d_rep_rst d_rep_ofs d_rep_int d_cmp_smp d_cmp_clk] [code5 code4 code3 code2 code1 code0 done aen rep_rst rep_ofs rep_int cmp_smp cmp_clk] from_logic
