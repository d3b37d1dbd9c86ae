# majolica-biquad build

PYTHON ?= python3
CONFIG := signoff/majolica.toml

.PHONY: all cosim test wake signoff clean

all: cosim

include logic/Makefile.inc

# Run the unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# Wake and calibrate at the typical corner
wake: cosim
	signoff sim $(CONFIG) wake --corner typ

# Run every check of every configuration
signoff: all
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
