# Verilog-A models compiled by OpenVAF
MODEL_SOURCES := model/gm_cell.va model/comparator.va

.PHONY: model
model: $(patsubst model/%.va,build/model/%.osdi,$(MODEL_SOURCES))

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@
