PYTHON ?= python3
CELLS := source_pair guard_ring
LAYOUTS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard autra/*.py)

.PHONY: all layouts signoff test unit clean

all: signoff

layouts: $(LAYOUTS)

build/gds/%.gds: cells/%.spice $(SOURCES)
	$(PYTHON) -m autra.build $* $@

signoff: layouts
	signoff run signoff/folder.toml

unit: layouts
	$(PYTHON) -m pytest -q

test: unit signoff

clean:
	rm -rf build
