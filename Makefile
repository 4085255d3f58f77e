# Jerlo build and sign-off

VENV := build/venv
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/jerlo.toml
RUNS := doc/runs
CORNER ?= tt
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# The benches' measurement scripts run as python3 from the project's own environment.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: demo test pytest signoff hold-r layout layout-rules layout-png op-report pseudores-r recovery tstep-offset loop-settle distortion peak mim-draw crossings offci clean

# run the whole channel in transient at typical and print its gain
demo: $(VENV)
	$(SIGNOFF) sim $(CONFIG) tran --corner tt

# run the unit tests, then every sign-off check
test: pytest signoff

$(VENV):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest klayout

pytest: $(VENV)
	$(PYTHON) -m pytest -q tests

signoff: $(VENV) layout
	$(SIGNOFF) run signoff/ota.toml
	$(SIGNOFF) run $(CONFIG)

# draw the OTA with the kit's PCells
layout:
	$(KLAYOUT) -zz -r layout/jerlo_ota.py

# measure the latch-up and wide-line spacing rules on the drawn OTA
layout-rules: layout
	@mkdir -p $(RUNS)
	$(PYTHON) -m jerlo.layout_rules build/layout/jerlo_ota.gds | tee $(RUNS)/layout_rules_ota.txt

# render the drawn OTA into doc/ota_layout.png
layout-png: layout
	$(KLAYOUT) -zz -r layout/render.py

# operating point of every device, on the schematic's names
op-report:
	$(PYTHON) -m jerlo.opreport --write-deck benches/op_report.sp
	@mkdir -p $(RUNS)
	$(SIGNOFF) sim $(CONFIG) op_report --corner $(CORNER) --schematic | tee $(RUNS)/op_report_$(CORNER).txt
	cat build/signoff/jerlo.sim.op_report/spec/op_report/$(CORNER)/command.log >> $(RUNS)/op_report_$(CORNER).txt
	$(SIGNOFF) sim $(CONFIG) hold_r --corner $(CORNER) | tee -a $(RUNS)/op_report_$(CORNER).txt

# off-CI runs, each recorded under doc/runs
pseudores-r recovery tstep-offset loop-settle distortion peak:
	@mkdir -p $(RUNS)
	$(SIGNOFF) sim $(CONFIG) $(subst -,_,$@) --corner $(CORNER) | tee $(RUNS)/$(subst -,_,$@)_$(CORNER).txt

# hold path resistance at the three corners and the crossing fast and hot at 1.08 V
hold-r:
	@mkdir -p $(RUNS)
	for corner in tt slow fast; do $(SIGNOFF) sim $(CONFIG) hold_r --corner $$corner; done | tee $(RUNS)/hold_r.txt
	$(SIGNOFF) sim $(CONFIG) hold_r --corner fast --at vdd=1.08 | tee -a $(RUNS)/hold_r.txt

# MIM draw of jerlo_mim, nominal and over two mismatch seeds
mim-draw:
	@mkdir -p $(RUNS)
	$(SIGNOFF) sim benches/mim.toml mim_draw --corner tt --samples 0 | tee $(RUNS)/mim_draw_tt.txt
	$(SIGNOFF) sim benches/mim.toml mim_draw --corner tt --samples 2 | tee -a $(RUNS)/mim_draw_tt.txt
	grep -h "_ff =" build/signoff/mim.sim.mim_draw/spec/mim_draw/*/run.log | paste - - - >> $(RUNS)/mim_draw_tt.txt

# block benches at the crossings of supply, temperature and process, recorded under doc/runs
CROSSINGS := slow_cold fast_hot_low ss_passives_bcs ff_passives_wcs
CROSSING_BENCHES := bias ota pseudores_r settle inject
comma := ,
space := $(empty) $(empty)

crossings:
	@mkdir -p $(RUNS)
	@status=0; \
	$(SIGNOFF) run benches/crossings.toml -j 2 -v > $(RUNS)/crossings.txt 2>&1 || status=1; \
	$(PYTHON) -m jerlo.crossings build/signoff/crossings/spec --benches $(subst $(space),$(comma),$(CROSSING_BENCHES)) \
	    --corners $(subst $(space),$(comma),$(CROSSINGS)) >> $(RUNS)/crossings.txt || status=1; \
	cat $(RUNS)/crossings.txt; \
	exit $$status

offci: op-report hold-r pseudores-r recovery tstep-offset loop-settle distortion peak mim-draw

clean:
	rm -rf build
