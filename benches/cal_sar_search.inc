* cal_sar's load inputs held low, so every wake runs the full search
VLOAD load 0 0
VCODEIN5 code_in5 0 0
VCODEIN4 code_in4 0 0
VCODEIN3 code_in3 0 0
VCODEIN2 code_in2 0 0
VCODEIN1 code_in1 0 0
VCODEIN0 code_in0 0 0
