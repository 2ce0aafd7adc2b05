# ============================================================================
# Makefile    flows of the telemetry modulator
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/modulator.toml
STAMP   := build/.python-deps

.PHONY: all deps test sine signoff pending cycle-time trim-sine clean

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

sine: $(STAMP)
	$(SIGNOFF) sim $(CONFIG) sine --corner tt
	$(PYTHON) scripts/plot_spectrum.py build/signoff/modulator.sim.sine/spec/sine/tt doc/plots/sine_spectrum_tt.png

# ----------------------------------------------------------------------------
# Sign-off and longer runs
# ----------------------------------------------------------------------------

signoff: $(STAMP)
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# one whole-circuit cycle at ss_cold, timed
cycle-time: $(STAMP)
	$(PYTHON) scripts/cycle_time.py ss_cold

# sine runs at the end codes of the trim, about 70 minutes each
trim-sine: $(STAMP)
	@for code in 0 63; do \
	    $(SIGNOFF) sim $(CONFIG) sine --corner tt --at code=$$code | tee build/trim-sine-$$code.txt; \
	done

clean:
	rm -rf build
