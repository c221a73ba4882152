PYTHON ?= python3
GROUPS := matched_pair_mb matched_pair_mc matched_pair_booster matched_pair_booster_sink matched_pair_shift_sink \
          matched_pair_servo matched_pair_servo_load resistor_pair_load resistor_pair_shift resistor_pair_damping
CELLS := source_pair source_pair_w20_l1 source_pair_w120_l0p5 guard_ring rgc_source rgc_source_dummy resistor_string \
         $(GROUPS)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard autra/*.py)

.PHONY: all layouts check-rings signoff test unit clean

all: signoff

layouts: $(LAYOUTS)

build/gds/%.gds: cells/%.spice $(SOURCES)
	$(PYTHON) -m autra.build $* $@

# the groups' schematics are written from the folder's; the generator rewrites only a stale one
$(GROUPS:%=cells/%.spice): cells/folder.spice autra/groups.py
	$(PYTHON) -m autra.groups

check-rings: layouts
	$(PYTHON) checks/guard_rings.py $(LAYOUTS)

signoff: layouts
	signoff run signoff/folder.toml

unit: layouts
	$(PYTHON) -m pytest -q

test: unit check-rings signoff

clean:
	rm -rf build
