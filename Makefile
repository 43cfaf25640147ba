# ===========================================================================
# Makefile    FULTAP build, canceller run and checks
# ===========================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps rtl model tables layout layout-plots canceller sfdr-long convergence model-step offset windows trim-law crossed model-records logic flow noise test check clean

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

# the real-number model and the picker compile; fultap/model_run.py holds
# their source lists and every bench builds its own copy in its run folder
model:
	$(PYTHON) -m fultap.model_run build/model

tables:
	$(PYTHON) tables/make_tables.py
	$(PYTHON) tables/flop_tcq.py

build/gds/%.gds: layout/%.py layout/pcells.py
	mkdir -p build/gds
	$(PYTHON) $< $@

layout: build/gds/fultap_delay.gds build/gds/fultap_dac.gds

# pictures of the drawn cells for the README, drawn with KLayout's Python
layout-plots: doc/fultap_delay_layout.png doc/fultap_dac_layout.png

doc/%_layout.png: build/gds/%.gds layout/plot.py
	$${PYTHON_EXE:-/opt/eda/bin/python3} layout/plot.py $< $@

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

canceller: deps all layout
	signoff sim signoff/fultap.toml cancel --corner tt

# five tone periods at every corner, 1 MHz bins; too long for CI
sfdr-long: deps all layout
	signoff sim signoff/fultap.toml sfdr_long --at periods=5

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
# Longer runs whose results doc/notes keeps; none gates CI.

# full-scale gain against integration settings
convergence: deps all layout
	signoff sim signoff/fultap.toml convergence --corner tt,ss_cold,ff_hot -j 1 --out build/records/convergence

# the real-number model at its 10 ps step and at 5 ps
model-step: deps all layout
	signoff sim signoff/fultap.toml model_step --corner tt,ss_cold,ff_hot -j 3 --out build/records/model_step

# output offset of 20 mismatch samples, split by block
offset: deps all layout
	signoff sim signoff/fultap.toml offset --corner ss_cold --samples 20 -j 2 --out build/records/offset

# switch windows at both ends of the flip-flop clock-to-output
windows: deps all layout
	signoff sim signoff/fultap.toml windows --corner tt,ss_cold,ff_hot -j 3 --out build/records/windows

# each block's shortest bench at the crossed corners, into doc/crossed_corners.rst
crossed: deps all layout
	$(PYTHON) corners/crossed.py

# the real-number model's long records: trim law, DAC transfer, cancellation
model-records: deps all layout
	signoff sim signoff/fultap.toml model_records --corner tt,ss_cold,ff_hot -j 3 --out build/records/model

# summing-node noise estimate from .noise at tt, ss_cold and ff_hot
noise: deps all layout
	signoff sim signoff/fultap.toml stability --corner tt,ss_cold,ff_hot -j 2 --out build/records/noise/headers
	@for corner in tt ss_cold ff_hot; do \
	    folder=build/records/noise/$$corner; mkdir -p $$folder; \
	    grep -E '^\.(lib|temp|param vddd?=)' build/records/noise/headers/spec/stability/$$corner/run.sp \
	        | awk '!seen[$$0]++' > $$folder/corner.sp; \
	    (cd $$folder && PDK_ROOT=$${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2 \
	        SPICE_USERINIT_DIR=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice \
	        ngspice -b $(CURDIR)/benches/noise.sp > noise.log 2>&1) \
	        || { echo "noise $$corner: ngspice failed, see $$folder/noise.log"; exit 1; }; \
	    if grep -q 'Using KLU' $$folder/noise.log; then echo "noise $$corner: ran on KLU"; exit 1; fi; \
	    grep -q '^code0 added_rms_20mhz_na' $$folder/noise.log || { echo "noise $$corner: no figures"; exit 1; }; \
	    sed -n "s/^code/$$corner code/p" $$folder/noise.log; \
	done

# phase generator through the stock flow, timed at the slow and fast corners
flow: deps
	$(PYTHON) -m fultap.flow

# phase generator testbench and reset test, as the logic bench runs them
logic: rtl
	SIGNOFF_DIR=build/logic $(PYTHON) -m fultap.logic

# trim law of the production procedure, from the trim range bench at ss_cold
trim-law: deps all layout
	signoff sim signoff/fultap.toml trimrange --corner ss_cold --out build/records/trim-law
	$(PYTHON) -m fultap.trim_range join fultap/trim_law.txt \
	    build/records/trim-law/spec/trimrange/ss_cold/trim_law.txt

test: deps all
	$(PYTHON) -m pytest -q tests

# The drawn tap's configuration runs beside the macro's, whose rows and faults
# take most of CI's time; its log is printed when both have ended.
MAIN_CONFIG := signoff/fultap.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

check: test layout
	@mkdir -p build/check; status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
	    signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(MAIN_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do echo; cat build/check/$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf build spec
