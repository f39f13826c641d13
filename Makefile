# delta-tare: 4-bit 100 MS/s auto-zeroed flash ADC on SKY130.
#   make setup   install what the project uses (Python packages; Debian packages if missing)
#   make adc     the main job: the whole ADC on transistors converts the staircase at
#                typical (tt_27C_1v80, 100 MS/s) and prints its codes and power (about
#                11 minutes on one core)
#   make test    pytest, the pair's layout, the sign-off runs of both configurations, then
#                the open items (signoff/pending); about 30 minutes on 8 cores
#   make rtl     the control logic's RTL test, synthesis and SPICE netlist
#   make layout  the drawn slice pair: build/layout/adc_pair.gds (Magic, seconds)
# Every simulation runs through `signoff` (the project's sign-off command).

PYTHON ?= python3
JOBS   ?= $(shell nproc)
CORNER ?= tt_27C_1v80

.PHONY: setup adc test pytest signoff pending rtl rtl-test clean layout

setup:
	bash scripts/setup.sh

adc: setup
	@echo "make adc: the whole ADC on transistors at $(CORNER), 100 MS/s: about 11 minutes on one core (started $$(date +%H:%M))"
	signoff sim signoff/adc.toml adc --corner $(CORNER) --at fs_mhz=100
	$(PYTHON) benches/adc_post.py --codes build/signoff/adc.sim.adc/spec/adc/$(CORNER)*
	@echo "make adc: done at $$(date +%H:%M)"

test: setup pytest layout signoff pending

pytest:
	$(PYTHON) -m pytest -q tests; rc=$$?; if [ $$rc -eq 5 ]; then echo "pytest: no tests collected" >&2; exit 1; fi; exit $$rc

signoff:
	signoff run signoff/adc.toml -j $(JOBS)
	signoff run signoff/adc_pair.toml -j $(JOBS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

rtl:
	$(MAKE) -C rtl all

rtl-test:
	$(MAKE) -C rtl test

# the slice pair's layout (Magic, the kit's device generators): build/layout/adc_pair.gds
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/adc_pair.tcl

clean:
	rm -rf build
