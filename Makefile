# Jerlo build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/jerlo.toml
RUNS := doc/runs
CORNER ?= tt
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: test pytest signoff layout layout-rules layout-png nodeset op-report pseudores-r recovery tstep-offset loop-settle distortion peak offci plots clean

# run the unit tests, then every sign-off check
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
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

# regenerate the channel's start values from its operating point at typical
nodeset:
	$(SIGNOFF) sim $(CONFIG) nodeset --corner tt
	$(PYTHON) -m jerlo.nodeset build/signoff/jerlo.sim.nodeset/spec/nodeset/tt/nodes.txt ip/jerlo_channel_nodeset.inc

# operating point of every device, on the schematic's names
op-report:
	$(PYTHON) -m jerlo.opreport --write-deck benches/op_report.sp
	@mkdir -p $(RUNS)
	$(SIGNOFF) sim $(CONFIG) op_report --corner $(CORNER) --schematic | tee $(RUNS)/op_report_$(CORNER).txt
	cat build/signoff/jerlo.sim.op_report/spec/op_report/$(CORNER)/post.log >> $(RUNS)/op_report_$(CORNER).txt

# off-CI runs, each recorded under doc/runs
pseudores-r recovery tstep-offset loop-settle distortion peak:
	@mkdir -p $(RUNS)
	$(SIGNOFF) sim $(CONFIG) $(subst -,_,$@) --corner $(CORNER) | tee $(RUNS)/$(subst -,_,$@)_$(CORNER).txt

offci: op-report pseudores-r recovery tstep-offset loop-settle distortion peak

# datasheet plots, generated into doc/plots
plots:
	$(PYTHON) -m jerlo.plots doc/plots

clean:
	rm -rf build
