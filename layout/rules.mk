KLAYOUT ?= klayout
KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout

layout: build/gds/viora_duty.gds doc/viora_duty_layout.png

build/gds/viora_duty.gds: layout/viora_duty.py spice/viora_duty.spice
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/viora_duty.py

doc/viora_duty_layout.png: layout/plot.py build/gds/viora_duty.gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/plot.py
