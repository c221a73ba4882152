PYTHON ?= python3
CELLS := source_pair source_pair_w20_l1 source_pair_w120_l0p5 guard_ring rgc_source rgc_source_dummy resistor_string
LAYOUTS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard autra/*.py)

.PHONY: all layouts check-rings signoff test unit clean

all: signoff

layouts: $(LAYOUTS)

build/gds/%.gds: cells/%.spice $(SOURCES)
	$(PYTHON) -m autra.build $* $@

check-rings: layouts
	$(PYTHON) checks/guard_rings.py $(LAYOUTS)

signoff: layouts
	signoff run signoff/folder.toml

unit: layouts
	$(PYTHON) -m pytest -q

test: unit check-rings signoff

clean:
	rm -rf build
