# delta-tare: 4-bit 100 MS/s auto-zeroed flash ADC on SKY130.
#   make setup   install what the project uses (Python packages; Debian packages if missing)
#   make adc     the main job: the whole ADC on transistors converts the staircase at
#                typical (tt_27C_1v80, 100 MS/s) and prints its codes and power (about
#                12 minutes on one core)
#   make test    pytest, the pair's layout, the sign-off runs of both configurations, then
#                the open items (signoff/pending); 45 minutes on 8 cores (CI run of 2026-12-24)
#   make rtl     the control logic's RTL test, synthesis and SPICE netlist
#   make layout  the drawn slice pair: build/layout/adc_pair.gds (Magic, seconds)
#   make datasheet-runs   the datasheet's hand runs on the extracted pair (no row judges
#                them): offset with auto-zero held off at four corners and with it on at
#                typical, 40 samples each at the same seeds, and decision time against
#                overdrive at tt_27C_1v80 and ss_0C_1v70; about 66 CPU-minutes
#   make datasheet-plots  the datasheet's plots, doc/ds_*.png, from those runs and the
#                sign-off run (scripts/datasheet_plots.py)
# Every simulation runs through `signoff` (the project's sign-off command).

PYTHON ?= python3
JOBS   ?= $(shell nproc)
CORNER ?= tt_27C_1v80

.PHONY: setup adc test pytest signoff pending rtl rtl-test clean layout
.PHONY: datasheet-runs datasheet-noaz datasheet-offset datasheet-od datasheet-plots

setup:
	bash scripts/setup.sh

adc: setup
	@echo "make adc: the whole ADC on transistors at $(CORNER), 100 MS/s: about 12 minutes on one core (started $$(date +%H:%M))"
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

# the control logic's sign-off benches by hand: Icarus on RTL and gates with the reset test
# (seconds), and the stock OpenROAD flow with its timing and checks (about 3 minutes, build/flow)
.PHONY: logic flow
logic:
	$(PYTHON) benches/logic_run.py

flow:
	$(PYTHON) benches/flow_run.py

# the slice pair's layout (Magic, the kit's device generators): build/layout/adc_pair.gds
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/adc_pair.tcl

# the extracted pair's layout, drawn again only when its script is newer
build/layout/adc_pair.gds: layout/adc_pair.tcl
	$(MAKE) layout

# The datasheet's hand runs, one run folder each under build/signoff/datasheet.*; each
# stops make on a failed run (make -k runs the others all the same). At JOBS=2 on the
# pair's fourth cut (2026-12-24): offset_noaz, 160 samples, 19 CPU-minutes and 10 minutes
# of wall time; offset, 40 samples at typical, 42 and 21; decision_od, two corners, 5 and 3.
DS_CORNERS = tt_27C_1v80,ss_0C_1v70,ss_105C_1v70,ff_105C_1v90
datasheet-runs: datasheet-noaz datasheet-offset datasheet-od

datasheet-noaz: build/layout/adc_pair.gds
	signoff sim signoff/adc.toml offset_noaz --corner $(DS_CORNERS) --samples 40 -j $(JOBS) --out build/signoff/datasheet.offset_noaz

datasheet-offset: build/layout/adc_pair.gds
	signoff sim signoff/adc.toml offset --corner tt_27C_1v80 --samples 40 -j $(JOBS) --out build/signoff/datasheet.offset

datasheet-od: build/layout/adc_pair.gds
	signoff sim signoff/adc.toml decision_od --corner tt_27C_1v80,ss_0C_1v70 -j $(JOBS) --out build/signoff/datasheet.decision_od

datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py

clean:
	rm -rf build
