PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR ?= /tmp

.PHONY: all check test rules signoff survey codes response replay crossings convergence flow datasheet clean

all: spice/viora.spice logic synth model build/gds/viora_duty.gds build/pex/viora_duty.spice

include synth/rules.mk
include layout/rules.mk
include model/rules.mk

spice/viora.spice: scripts/gen_top.py
	$(PYTHON) scripts/gen_top.py $@

# PYTHON PACKAGES
build/.requirements: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r $<
	@touch $@

# TESTS
test: all build/.requirements
	$(PYTHON) -m pytest -q tests

# Our own measure of LU.b and the wide-metal spacing, beside the kit's deck
rules: build/gds/viora_duty.gds
	$(PYTHON) layout/check_rules.py $<

# The drawn duty path's own run (three corners, about a quarter of an hour) goes beside the whole
# macro's, which takes every core, so no core idles once the short run has ended.
check: test rules
	git diff --exit-code spice/viora.spice
	@echo "--- signoff/pending"
	@cat signoff/pending
	@mkdir -p build
	$(SIGNOFF) run -j 3 signoff/viora_duty.toml > build/signoff_viora_duty.log 2>&1 & drawn=$$!; \
	$(SIGNOFF) run -j $$(nproc) signoff/viora.toml; whole=$$?; \
	wait $$drawn; own=$$?; \
	echo "--- signoff run signoff/viora_duty.toml"; cat build/signoff_viora_duty.log; \
	echo "--- minutes of each bench (scripts/run_times.py)"; \
	$(PYTHON) scripts/run_times.py build/signoff/viora/spec; times=$$?; \
	$(PYTHON) scripts/run_times.py build/signoff/viora_duty/spec --corners typ,slow_cold,fast; drawn_times=$$?; \
	test $$whole -eq 0 && test $$own -eq 0 && test $$times -eq 0 && test $$drawn_times -eq 0

# LONGER RUNS
survey: all build/.requirements
	$(PYTHON) scripts/survey.py

# After a change of the duty path: the tester's search at each corner, with the same challenges
codes: all build/.requirements
	$(PYTHON) scripts/survey.py --codes

response: all build/.requirements
	$(PYTHON) scripts/response.py

# Identical responses of one ring on both paths at every corner, at the tighter tolerance
replay: all build/.requirements
	for corner in typ slow slow_cold fast; do \
	  $(PYTHON) scripts/response.py --corner $$corner --challenge 11 --repeat 2 \
	    --options "xtrtol=7 reltol=1e-4" --out build/replay/$$corner || exit 1; \
	done

# Shortest bench of each block at the crossings of the supply, temperature and passive ranges
crossings: all
	for corner in ss_cold_passives_bcs ff_hot_low ss_passives_bcs ff_passives_wcs; do \
	  $(SIGNOFF) sim benches/crossings.toml osc sel duty --corner $$corner --out build/crossings/$$corner || exit 1; \
	  $(PYTHON) scripts/response.py --config benches/crossings.toml --nominal --corner $$corner \
	    --challenge 11 --out build/crossings/$${corner}_macro || exit 1; \
	done

# Ring references and one response a seed at the used and at tighter solver settings, every corner
convergence: all
	$(PYTHON) scripts/convergence.py --out build/convergence

# The logic's stock OpenROAD flow into build/flow, as the flow bench runs it (about 4 minutes)
flow:
	$(PYTHON) flow/viora_flow.py

# DATASHEET
# Plots of the last whole signoff run into doc/, each file named with RUN (for example ci-1c5f4cc)
datasheet: build/.requirements
	@test -n "$(RUN)" || { echo "name the signoff run whose values these are: make datasheet RUN=NAME"; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py build/signoff/viora/spec/values.csv doc --run $(RUN) \
	  --survey tests/cases/oscillator_survey.csv

clean:
	rm -rf build
