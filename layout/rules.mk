KLAYOUT ?= klayout
SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout

layout: build/gds/viora_duty.gds doc/viora_duty_layout.png

build/gds/viora_duty.gds: layout/viora_duty.py spice/viora_duty.spice
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/viora_duty.py

doc/viora_duty_layout.png: layout/plot.py build/gds/viora_duty.gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/plot.py

# The benches simulate Magic's extraction less its shorted dummies, which change no figure and
# cost about a sixth of the extracted path's time.
build/pex/viora_duty.spice: build/gds/viora_duty.gds layout/drop_dummies.py spice/viora_duty.spice
	$(SIGNOFF) extract -D extracted= signoff/viora_duty.toml viora_duty
	$(PYTHON) layout/drop_dummies.py build/extracted/viora_duty.spice $@
