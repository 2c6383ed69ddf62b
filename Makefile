# Sprit: cells, routed demonstrator, sign-off and tests
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
SOURCES := $(shell find sprit -name '*.py') pyproject.toml
TIMED = @start=$$(date +%s); trap 'echo "time $(1): $$(( $$(date +%s) - start )) s"' EXIT;

all: cells lib demo

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e .
	touch $@

# CELLS
cells: build/views/lef/sprit.lef

build/views/lef/sprit.lef: $(VENV)/installed $(SOURCES)
	$(call TIMED,cells) $(PY) -m sprit.build --out build && $(PY) -m sprit.schematic --out build/cells

# LIBERTY AND VERILOG
# The DCO cells are not characterised yet; their models rows stand in signoff/pending.
CHARACTERISED := sprit_tdc_delay sprit_clkdrv_8
# extracts every cell with signoff, characterises it at the locked corners, writes build/views/lib and verilog
lib: build/views/verilog/sprit.v

build/views/verilog/sprit.v: build/views/lef/sprit.lef $(wildcard cells/*.cdl) signoff/sprit.toml signoff/sprit.limits.toml \
		$(SOURCES)
	$(call TIMED,lib) $(PY) -m sprit.characterise $(CHARACTERISED)

# DEMONSTRATOR
# demo/Makefile reroutes when the netlist, the LEF, a GDS or the typical Liberty changed
demo: cells
	$(call TIMED,demo) $(MAKE) -C demo

# SIGN-OFF AND TESTS
check: all
	$(call TIMED,signoff) $(SIGNOFF) run signoff/sprit.toml
	$(call TIMED,pytest) $(PY) -m pytest -q
	@changed=$$(git status --porcelain); if [ -n "$$changed" ]; then echo "$$changed"; \
	  echo "the build wrote or left files that git sees"; exit 1; fi

# the dco and tune benches on the extracted block; each takes about an hour a corner
demo-benches: all
	$(call TIMED,demo-benches) $(SIGNOFF) sim signoff/demo.toml dco --out build/demo_benches/dco && \
	  $(SIGNOFF) sim signoff/demo.toml tune --out build/demo_benches/tune

# refresh the committed views after a green run
views: cells lib
	cp build/views/lef/sprit.lef views/lef/sprit.lef
	cp build/views/lib/*.lib views/lib/
	cp build/views/verilog/sprit.v views/verilog/sprit.v
	cp build/cells/*.cdl cells/

clean:
	rm -rf build

.PHONY: all cells lib demo check demo-benches views clean
