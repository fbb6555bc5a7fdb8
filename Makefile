SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PLOT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all function test pytest signoff clean layout plots crossed

all: function

function:
	$(SIGNOFF) sim signoff/sentad.toml function --corner tt
	@$(PYTHON) -m sentad.table build/signoff/sentad.sim.function/spec/function/tt/run.log

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(RUNS); do \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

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

# once outside CI: the crossings of corners that the locked corners do not visit
crossed: layout
	@status=0; for config in signoff/crossed/*.toml; do \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

clean:
	rm -rf build
