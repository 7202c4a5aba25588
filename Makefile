# manhattan-opamp-cells: layouts, netlists and tests

PYTHON ?= python3
BUILD ?= build

.PHONY: all layouts test pytest signoff pictures clean

all: layouts

# Write every cell's GDS and schematic netlist into build/
layouts:
	$(PYTHON) -m manhattan.build --out $(BUILD)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# Only a last line of SIGNOFF PASS is signed off; OPEN means the pending rows
signoff: layouts
	signoff run signoff/ctia.toml -v

# Redraw the layout pictures of doc/primitives.rst
PICTURES = cmos_switch_sel nmos_ringed
pictures: layouts
	for cell in $(PICTURES); do \
	  klayout -zz -r doc/render_layouts.py -rd gds=$(BUILD)/gds/$$cell.gds -rd png=doc/pictures/$$cell.png; \
	done

clean:
	rm -rf $(BUILD)
