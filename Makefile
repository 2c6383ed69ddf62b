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
	$(call TIMED,cells) $(PY) -m sprit.build --out build

# LIBERTY AND VERILOG
# extracts every cell with signoff, characterises it at the locked corners, writes build/views/lib and verilog
lib: build/views/verilog/sprit.v

build/views/verilog/sprit.v: build/views/lef/sprit.lef $(wildcard cells/*.cdl) signoff/sprit.toml signoff/sprit.limits.toml \
		$(SOURCES)
	$(call TIMED,lib) $(PY) -m sprit.characterise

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

# refresh the committed views after a green run
views: cells lib
	cp build/views/lef/sprit.lef views/lef/sprit.lef
	cp build/views/lib/*.lib views/lib/
	cp build/views/verilog/sprit.v views/verilog/sprit.v

clean:
	rm -rf build

.PHONY: all cells lib demo check views clean
