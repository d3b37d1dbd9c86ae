# majolica-biquad build

PYTHON ?= python3
CONFIG := signoff/majolica.toml

.PHONY: all cosim test wake signoff datasheet clean

all: cosim

include logic/Makefile.inc

# Run the unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# Wake and calibrate at the typical corner, then measure the cutoff
wake: cosim
	signoff sim $(CONFIG) wake ac --corner typ --samples 0

# Run every check of every configuration
signoff: all
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Write the results table of the last signoff run into the README
datasheet:
	$(PYTHON) scripts/datasheet.py --run "$(RUN)" README.md

clean:
	rm -rf build
