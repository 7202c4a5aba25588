# manhattan-opamp-cells: layouts, netlists and tests

PYTHON ?= python3
BUILD ?= build

.PHONY: all layouts test pytest signoff clean

all: layouts

# Write every cell's GDS and schematic netlist into build/
layouts:
	$(PYTHON) -m manhattan.build --out $(BUILD)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# Only a last line of SIGNOFF PASS is signed off; OPEN means the pending rows
signoff: layouts
	signoff run signoff/ctia.toml

clean:
	rm -rf $(BUILD)
