# cal_sar compiled for ngspice d_cosim (Icarus)
COSIM_SOURCES := logic/cal_sar_cosim.sv logic/cal_sar.sv

.PHONY: cosim
cosim: build/cal_sar_cosim.vvp

build/cal_sar_cosim.vvp: $(COSIM_SOURCES)
	mkdir -p build
	iverilog -g2012 -Wall -s cal_sar_cosim -o $@ $(COSIM_SOURCES)
