# majolica-biquad build

PYTHON ?= python3
# the Python with KLayout's module, for the kit's PCells
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/majolica.toml

.PHONY: all cosim layout test wake flow signoff datasheet clean

all: cosim model layout

include logic/Makefile.inc
include model/Makefile.inc

# Draw gm_cell from its schematic, extract it and merge its fingers, and draw ref_ladder, strongarm, cmp_front,
# tail_dac, cgm_bias and ref_buffer
layout: build/gds/gm_cell.gds build/merged/gm_cell.spice build/gds/ref_ladder.gds build/gds/strongarm.gds \
	build/gds/cmp_front.gds build/gds/tail_dac.gds build/merged/tail_dac.spice build/gds/cgm_bias.gds \
	build/merged/cgm_bias.spice build/gds/ref_buffer.gds

build/gds/gm_cell.gds: scripts/draw_gm_cell.py scripts/cell_netlist.py cells/gm_cell.sp
	$(LAYOUT_PYTHON) scripts/draw_gm_cell.py --netlist cells/gm_cell.sp --out $@

build/gds/ref_ladder.gds: scripts/draw_ref_ladder.py scripts/ladder_plan.py scripts/cell_netlist.py cells/ref_ladder.sp
	$(LAYOUT_PYTHON) scripts/draw_ref_ladder.py --netlist cells/ref_ladder.sp --out $@

build/gds/strongarm.gds: scripts/draw_strongarm.py scripts/cell_netlist.py cells/strongarm.sp
	$(LAYOUT_PYTHON) scripts/draw_strongarm.py --netlist cells/strongarm.sp --out $@

# cmp_front reuses strongarm's pieces, tracks and kit cell reader
build/gds/cmp_front.gds: scripts/draw_cmp_front.py scripts/draw_strongarm.py scripts/kit_layout.py scripts/cell_netlist.py \
		cells/cmp_front.sp
	$(LAYOUT_PYTHON) scripts/draw_cmp_front.py --netlist cells/cmp_front.sp --out $@

# tail_dac and cgm_bias route through cmp_front's rows, tracks and spines
build/gds/tail_dac.gds: scripts/draw_tail_dac.py scripts/draw_cmp_front.py scripts/draw_strongarm.py scripts/kit_layout.py \
		scripts/cell_netlist.py cells/tail_dac.sp
	$(LAYOUT_PYTHON) scripts/draw_tail_dac.py --netlist cells/tail_dac.sp --out $@

build/gds/cgm_bias.gds: scripts/draw_cgm_bias.py scripts/draw_tail_dac.py scripts/draw_cmp_front.py scripts/draw_strongarm.py \
		scripts/kit_layout.py scripts/cell_netlist.py cells/cgm_bias.sp
	$(LAYOUT_PYTHON) scripts/draw_cgm_bias.py --netlist cells/cgm_bias.sp --out $@

build/gds/ref_buffer.gds: scripts/draw_ref_buffer.py scripts/draw_tail_dac.py scripts/draw_cmp_front.py \
		scripts/draw_strongarm.py scripts/kit_layout.py scripts/cell_netlist.py cells/ref_buffer.sp
	$(LAYOUT_PYTHON) scripts/draw_ref_buffer.py --netlist cells/ref_buffer.sp --out $@

# Magic writes every finger as a device, which makes the whole-circuit benches ten times slower
build/merged/gm_cell.spice: build/gds/gm_cell.gds scripts/merge_fingers.py signoff/gm_cell.toml
	signoff extract signoff/gm_cell.toml gm_cell
	mkdir -p build/merged
	$(PYTHON) scripts/merge_fingers.py build/extracted/gm_cell.spice gm_cell --out $@

# With the fingers of tail_dac or cgm_bias as Magic writes them, the operating point of the ac bench's
# response deck failed at typ; merged as in the schematics it converges
build/merged/tail_dac.spice: build/gds/tail_dac.gds scripts/merge_fingers.py signoff/tail_dac.toml
	signoff extract signoff/tail_dac.toml tail_dac
	mkdir -p build/merged
	$(PYTHON) scripts/merge_fingers.py build/extracted/tail_dac.spice tail_dac --out $@

build/merged/cgm_bias.spice: build/gds/cgm_bias.gds scripts/merge_fingers.py signoff/cgm_bias.toml
	signoff extract signoff/cgm_bias.toml cgm_bias
	mkdir -p build/merged
	$(PYTHON) scripts/merge_fingers.py build/extracted/cgm_bias.spice cgm_bias --out $@

# Run the unit tests of the measurement code
test: setup
	$(PYTHON) -m pytest -q tests

# Wake and calibrate the whole circuit at the typical corner
wake: setup all
	signoff sim $(CONFIG) wake --corner typ --samples 0

# Run cal_sar through the OpenROAD flow and time the routed layout
flow:
	$(PYTHON) scripts/flow_bench.py build/flow

# Run every check of every configuration
# One job a core, because the run must also fit 11,000 core-seconds on a 2-core machine, where more
# jobs than cores only add switching; signoff shares its jobs among the planted faults too.
SIGNOFF_JOBS ?= 8

signoff: all
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "== signoff run $$config"; \
		signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

# Write the results tables of one signoff run into the README and the datasheet
datasheet:
	$(PYTHON) scripts/datasheet.py --run "$(RUN)" --out-dir $(RUN_DIR) README.md doc/datasheet.md

clean:
	rm -rf build

# Studies too long for CI; results go into doc/notes/corner_crossings.md, doc/notes/matching_corners.md,
# doc/notes/level_sweep.md (also thd-same-code), doc/notes/droop_against_loss.md, doc/notes/load_mode.md and
# doc/notes/vcm_source_resistance.md
JOBS ?= 8
CROSSINGS := fast_hot_high,slow_cold_bcs,fast_cold_wcs,typ_wcs,typ_bcs,slow_hot_high,fast_hot_wcs

.PHONY: crossings matching level-sweep gain-sweep load-paths vref-source thd-same-code

# Run the short benches, the ac bench and the wake bench at the crossings of the specification's ranges
crossings: all
	signoff sim studies/crossings.toml cell cmfb comparator reset_residue startup ac wake --corner $(CROSSINGS) \
		--samples 0 -j $(JOBS) --out build/studies/crossings

# Sweep the model filter's input level at the four corners; results go into doc/notes/level_sweep.md
level-sweep: all
	signoff sim studies/level_sweep.toml level_sweep --corner typ,slow_hot,slow_cold,fast_cold \
		--samples 0 -j 4 --out build/studies/level_sweep
	$(PYTHON) scripts/model_bench.py --gather level_sweep build/studies/level_sweep build/level_sweep/level_sweep.csv

# Divide the model cell's gain in steps at the five corners; results go into doc/notes/droop_against_loss.md
# A corner with a failed step still writes its file, and the target gathers every file before it fails.
gain-sweep: all
	status=0; signoff sim studies/gain_sweep.toml gain_sweep --corner typ,slow_hot,slow_cold,fast_cold,fast_hot \
		--samples 0 -j 5 --out build/studies/gain_sweep || status=$$?; \
	$(PYTHON) scripts/model_bench.py --gather gain_sweep build/studies/gain_sweep build/gain_sweep/gain_sweep.csv \
		&& exit $$status

# THD of the model filter at the transistors' code beside the thd bench's; results go into doc/notes/level_sweep.md
thd-same-code: all
	signoff sim studies/thd_same_code.toml model_same_code thd --corner typ,slow_hot,slow_cold,fast_cold,fast_hot \
		--samples 0 -j $(JOBS) --out build/studies/thd_same_code

# Wake from the calibrated code and the one below it at the five corners, so that both tracking steps run
load-paths: all
	signoff sim studies/load_paths.toml wake_load_at wake_load_below --corner typ,slow_hot,slow_cold,fast_cold,fast_hot \
		--samples 0 -j $(JOBS) --out build/studies/load_paths

# Run the whole-circuit rows with 0 and 1 kOhm at VREF, the ends of the pin's source-resistance range
VREF_SOURCE := typ_vref_0,typ_vref_1k,slow_hot_vref_0,slow_hot_vref_1k

vref-source: all
	signoff sim studies/vref_source.toml ac wake thd startup --corner $(VREF_SOURCE) \
		--samples 0 -j $(JOBS) --out build/studies/vref_source

# Calibrate 12 mismatch samples at the highest-code corner and at the fast corners, which bound the cutoff
matching: all
	signoff sim $(CONFIG) ac --corner slow_hot,fast_cold,fast_hot --samples 12 -j $(JOBS) --out build/studies/matching

# Python packages, and the datasheet's curves
RUN_DIR ?= build/signoff/majolica
LEVEL_SWEEP ?= build/level_sweep/level_sweep.csv
FIGURE_FLAGS ?=

.PHONY: setup datasheet-figures

# Install the Python packages of the scripts and of the layout's Python
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest gdstk matplotlib
	$(LAYOUT_PYTHON) -m pip install -q --disable-pip-version-check gdstk

# Draw the datasheet's curves from one signoff run and the level sweep
datasheet-figures:
	$(PYTHON) scripts/datasheet_figures.py $(RUN_DIR) --run "$(RUN)" --level-sweep $(LEVEL_SWEEP) $(FIGURE_FLAGS)
