# ============================================================================
# Makefile    flows of the telemetry modulator
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/modulator.toml
STAMP   := build/.python-deps

.PHONY: all deps test sine signoff pending cycle-time trim-sine layout layout-png extracted crossings clean

all: test

# ----------------------------------------------------------------------------
# Set-up and tests
# ----------------------------------------------------------------------------

$(STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

deps: $(STAMP)

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Main job: the whole circuit at typical
# ----------------------------------------------------------------------------

# the first integrator is drawn, so the run needs its extracted netlist
sine: $(STAMP) extracted
	$(SIGNOFF) sim $(CONFIG) sine --corner tt
	$(PYTHON) scripts/plot_spectrum.py build/signoff/modulator.sim.sine/spec/sine/tt doc/plots/sine_spectrum_tt.png \
	    "first integrator extracted, other blocks schematic"

# ----------------------------------------------------------------------------
# Layout of the first integrator
# ----------------------------------------------------------------------------

# Magic stays at its prompt after a script error, so stdin is closed and the
# GDS is checked afterwards.
layout:
	@mkdir -p build/gds
	rm -f build/gds/ktm_integrator1.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/ktm_integrator1.tcl < /dev/null > build/gds/ktm_integrator1.log 2>&1
	@test -s build/gds/ktm_integrator1.gds || { tail -20 build/gds/ktm_integrator1.log; exit 1; }

layout-png: layout
	$(PYTHON) scripts/plot_layout.py build/gds/ktm_integrator1.gds doc/plots/ktm_integrator1_layout.png

# The sign-off simulates Magic's C-only extraction with each device's fingers
# merged, which keeps every capacitance and cuts a whole-circuit cycle by
# about a fifth.
extracted: layout
	rm -f build/extracted/ktm_integrator1.spice build/extracted/ktm_integrator1_merged.spice
	$(SIGNOFF) extract signoff/ktm_integrator1.toml ktm_integrator1
	$(PYTHON) scripts/merge_fingers.py build/extracted/ktm_integrator1.spice build/extracted/ktm_integrator1_merged.spice

# ----------------------------------------------------------------------------
# Sign-off and longer runs
# ----------------------------------------------------------------------------

signoff: $(STAMP) extracted
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# one whole-circuit cycle at tt and at ss_cold, timed
cycle-time: $(STAMP) extracted
	$(PYTHON) scripts/cycle_time.py tt ss_cold

# sine runs at the end codes of the trim
trim-sine: $(STAMP) extracted
	@for code in 0 63; do \
	    $(SIGNOFF) sim $(CONFIG) sine --corner tt --at code=$$code | tee build/trim-sine-$$code.txt; \
	done

# block benches once at the crossing corners, outside CI, failures recorded too
# The summary that signoff prints shortens long lists, so every printed figure
# is appended from the run logs as well.
crossings:
	@mkdir -p build/crossings
	$(SIGNOFF) sim benches/crossings/crossings.toml \
	    switches settle loop1 loop2 branches quantizer clocks cycle \
	    --corner ss_cold_high,ff_hot_low,ss_rc_low,ff_rc_high \
	    -j 2 --out build/crossings/run > build/crossings/results.txt 2>&1; \
	status=$$?; \
	grep -H -E '^[a-z][a-z0-9_]* *= *[-+0-9.eE]+ *$$' \
	    build/crossings/run/spec/*/*/run.log build/crossings/run/spec/*/*/post.log \
	    | sed 's|^build/crossings/run/spec/||; s|/[a-z]*\.log:| |' >> build/crossings/results.txt; \
	cat build/crossings/results.txt; exit $$status

clean:
	rm -rf build
