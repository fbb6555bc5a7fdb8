SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all function test pytest signoff clean

all: function

function:
	$(SIGNOFF) sim signoff/sentad.toml function --corner tt
	@$(PYTHON) -m sentad.table build/signoff/sentad.sim.function/spec/function/tt/run.log

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(RUNS); do \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

clean:
	rm -rf build
