SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PLOT_PYTHON ?= $(or $(PYTHON_EXE),python3)
OPENVAF ?= openvaf

.PHONY: all function test pytest signoff clean layout plots crossed model

all: model function

# the macro's configuration simulates the drawn core, so its layout is built first
function: model layout
	$(SIGNOFF) sim signoff/sentad.toml function --corner tt
	@$(PYTHON) -m sentad.table build/signoff/sentad.sim.function/spec/function/tt/run.log

test: pytest signoff

pytest: model
	$(PYTHON) -m pytest -q tests

signoff: layout model
	@status=0; for config in $(RUNS); do \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

model: build/models/sentad.osdi

build/models/sentad.osdi: models/sentad.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# Magic reports script errors but still exits 0, so the GDS is removed first and checked after
layout: build/layout/sentad_core.gds

build/layout/sentad_core.gds: layout/sentad_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	@LAYOUT_DIR=$(@D) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sentad_core.tcl \
	  < /dev/null > $(@D)/sentad_core.log 2>&1; \
	test -s $@ || { tail -20 $(@D)/sentad_core.log; exit 1; }

plots: doc/sentad_core_layout.png

doc/sentad_core_layout.png: build/layout/sentad_core.gds layout/plot.py
	$(PLOT_PYTHON) layout/plot.py $< $@

# datasheet plots need matplotlib in DATASHEET_PYTHON and a signoff run of the macro in SPEC_DIR
# records run on the model outside CI, with the parameters that the model bench measures at RECORD_CORNER
SPEC_DIR ?= build/signoff/sentad/spec
DATASHEET_PYTHON ?= python3
RECORD_CORNER ?= tt
RECORD_RUN := build/records/signoff/spec/model/$(RECORD_CORNER)
RECORDS := trim_curves pulse_width spacing eft_burst

plots: doc/code_amplitude.png doc/threshold_temperature.png doc/trim_curves.png doc/threshold_width.png

doc/code_amplitude.png: $(SPEC_DIR)/values.csv sentad/plots.py
	$(DATASHEET_PYTHON) -m sentad.plots codes $(SPEC_DIR) $@

doc/threshold_temperature.png: $(SPEC_DIR)/values.csv sentad/plots.py
	$(DATASHEET_PYTHON) -m sentad.plots temperature $(SPEC_DIR) $@

doc/trim_curves.png: doc/records/trim_curves_$(RECORD_CORNER).md sentad/plots.py
	$(DATASHEET_PYTHON) -m sentad.plots trim $< $@

doc/threshold_width.png: $(SPEC_DIR)/values.csv doc/records/pulse_width_$(RECORD_CORNER).md sentad/plots.py
	$(DATASHEET_PYTHON) -m sentad.plots width $(SPEC_DIR) $@ --record doc/records/pulse_width_$(RECORD_CORNER).md

.PHONY: records

records: $(RECORDS:%=doc/records/%_$(RECORD_CORNER).md)

$(RECORD_RUN)/command.log: build/models/sentad.osdi build/layout/sentad_core.gds
	$(SIGNOFF) sim signoff/sentad.toml model --corner $(RECORD_CORNER) -j 1 --out build/records/signoff

doc/records/%_$(RECORD_CORNER).md: $(RECORD_RUN)/command.log build/models/sentad.osdi sentad/records.py
	@mkdir -p $(@D)
	$(PYTHON) -m sentad.records $* $(RECORD_RUN) $@ --work build/records/$*_$(RECORD_CORNER)

# once outside CI: the crossings of corners that the locked corners do not visit
crossed: layout
	@status=0; for config in signoff/crossed/*.toml; do \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

clean:
	rm -rf build
