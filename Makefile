# ===========================================================================
# Makefile    FULTAP build, canceller run and checks
# ===========================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps rtl model tables canceller sfdr-long test check clean

all: rtl model

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---------------------------------------------------------------------------
# Builds
# ---------------------------------------------------------------------------

build/rtl/fultap_phase.vvp: rtl/fultap_phase.sv rtl/fultap_phase_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s fultap_phase_cosim -o $@ $^

rtl: build/rtl/fultap_phase.vvp

build/model/fultap_model.vvp: model/fultap_model.sv model/fultap_model_run.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

model: build/model/fultap_model.vvp

tables:
	$(PYTHON) tables/make_tables.py

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

canceller: deps all
	signoff sim signoff/fultap.toml cancel --corner tt

# five tone periods at every corner, 1 MHz bins; too long for CI
sfdr-long: deps all
	signoff sim signoff/fultap.toml sfdr --at periods=5

test: deps all
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build spec
