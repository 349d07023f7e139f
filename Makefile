BASE_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SETUP := $(VENV)/installed
CORNERS := tt_025C_1v80 ss_100C_1v60
TYPICAL := build/lib/gewatch__tt_025C_1v80.lib
SOURCES := $(wildcard gewatch/*.py gewatch/cells/*.py)
CHARACTERISER := gewatch/characterise.py gewatch/liberty.py gewatch/catalog.py

.PHONY: all setup gds lef lib verilog views install-views test implants signoff clean

all: views signoff

# SET-UP
# Every Python step runs in the project's own environment, made on first use. The system's
# site packages stay visible because the kit's tools bring klayout there.

setup: $(SETUP)

$(SETUP): pyproject.toml
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# CELL LIST
# The drawn cells are those with a generator. Make reads the list from a file that it makes
# in the environment above, then starts again with it.

ifneq ($(if $(MAKECMDGOALS),$(filter-out setup clean test,$(MAKECMDGOALS)),all),)
include build/cells.mk
endif

build/cells.mk: gewatch/cells/__init__.py | $(SETUP)
	mkdir -p build
	$(PYTHON) -c "from gewatch.cells import GENERATORS; print('CELLS :=', *sorted(GENERATORS))" > $@

GDS = $(CELLS:%=build/gds/%.gds)
LEF = $(CELLS:%=build/lef/%.lef)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)
LIB := $(CORNERS:%=build/lib/gewatch__%.lib)
VERILOG = $(CELLS:%=build/verilog/%.v)

# VIEWS

gds: $(GDS)
lef: $(LEF)
lib: $(LIB)
verilog: $(VERILOG)
views: gds lef lib verilog

build/gds/%.gds: $(SOURCES) | $(SETUP)
	$(PYTHON) -m gewatch.gds -o build/gds $*

build/lef/%.lef: build/gds/%.gds cells/%.cdl gewatch/lef.py
	$(PYTHON) -m gewatch.lef $< cells/$*.cdl -o $@

build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract signoff/gewatch.toml $*

$(LIB) &: $(EXTRACTED) $(LEF) $(CHARACTERISER)
	$(PYTHON) -m gewatch.characterise $(CELLS) --lef build/lef --output build/lib

build/verilog/%.v: gewatch/verilog.py $(TYPICAL)
	$(PYTHON) -m gewatch.verilog --liberty $(TYPICAL) -o build/verilog $*

# Copy rebuilt views over the committed ones after a deliberate change.
install-views: lef lib verilog
	cp $(LEF) lef/
	mkdir -p lib
	cp $(LIB) lib/
	cp $(VERILOG) verilog/

# CHECKS

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

# The kit's KLayout deck and Magic leave nsd.5a and psd.5a unchecked.
implants: $(GDS)
	$(PYTHON) -m gewatch.implants --rows $(GDS)

signoff: views implants
	signoff run signoff/gewatch.toml

clean:
	rm -rf build
