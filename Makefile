PYTHON ?= python3
CELLS := $(shell $(PYTHON) -c "from gewatch.cells import GENERATORS; print(' '.join(sorted(GENERATORS)))")
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
VERILOG := $(CELLS:%=build/verilog/%.v)
SOURCES := $(wildcard gewatch/*.py gewatch/cells/*.py)

.PHONY: all gds lef verilog views install-views test signoff clean

all: views signoff

gds: $(GDS)
lef: $(LEF)
verilog: $(VERILOG)
views: gds lef verilog

build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m gewatch.gds -o build/gds $*

build/lef/%.lef: build/gds/%.gds cells/%.cdl gewatch/lef.py
	$(PYTHON) -m gewatch.lef $< cells/$*.cdl -o $@

build/verilog/%.v: gewatch/verilog.py
	$(PYTHON) -m gewatch.verilog -o build/verilog $*

# Copy rebuilt views over the committed ones after a deliberate change.
install-views: lef verilog
	cp $(LEF) lef/
	cp $(VERILOG) verilog/

test:
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/gewatch.toml

clean:
	rm -rf build
