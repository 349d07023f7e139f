PYTHON ?= python3
CELLS := $(shell $(PYTHON) -c "from gewatch.cells import GENERATORS; print(' '.join(sorted(GENERATORS)))")
CORNERS := tt_025C_1v80 ss_100C_1v60
TYPICAL := build/lib/gewatch__tt_025C_1v80.lib
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIB := $(CORNERS:%=build/lib/gewatch__%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
SOURCES := $(wildcard gewatch/*.py gewatch/cells/*.py)
CHARACTERISER := gewatch/characterise.py gewatch/liberty.py gewatch/catalog.py

.PHONY: all gds lef lib verilog views install-views test signoff clean

all: views signoff

gds: $(GDS)
lef: $(LEF)
lib: $(LIB)
verilog: $(VERILOG)
views: gds lef lib verilog

build/gds/%.gds: $(SOURCES)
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

test:
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/gewatch.toml

clean:
	rm -rf build
