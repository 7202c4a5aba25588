# manhattan-opamp-cells: tables, sizing, layouts, netlists and tests

PYTHON ?= python3
BUILD ?= build
JOBS ?= $(shell nproc)

# List the corners, the sizing's crossing and the tables of each
CORNERS = tt slow fast slow_cap_bcs
MOS = $(foreach corner,$(CORNERS),$(foreach kind,nmos pmos,$(BUILD)/tables/$(corner)_$(kind)))
TABLES = $(MOS:=.txt) $(MOS:=_flicker.txt) $(CORNERS:%=$(BUILD)/tables/%_cmim.txt)
PELGROM = $(BUILD)/tables/tt_pelgrom.txt
SWITCH_CORNERS = tt slow fast
SWITCH_ROLES = commutator select photodiode
SWITCHES = $(foreach corner,$(SWITCH_CORNERS),$(foreach role,$(SWITCH_ROLES),$(BUILD)/tables/$(corner)_switch_$(role).txt)) \
	$(BUILD)/tables/ff_hot_low_switch_leak.txt
SIZING = $(BUILD)/sizing/ota_folded_cascode.toml $(BUILD)/sizing/ctia.toml

.PHONY: all tables sizing update-sizing layouts views schedule lef check-layout extracted test pytest signoff sweep crossings characterise transfer-plots datasheet pictures clean

# Delete a target whose recipe failed, so that a failed sizing never looks up to date
.DELETE_ON_ERROR:

all: layouts sizing views schedule lef

# Run the ngspice sweeps in parallel, one thread each
tables:
	$(MAKE) -j$(JOBS) $(TABLES) $(PELGROM) $(SWITCHES)

$(BUILD)/tables/%.txt $(BUILD)/tables/%_flicker.txt: manhattan/sizing/tables.py signoff/ctia.limits.toml
	name=$*; $(PYTHON) -m manhattan.sizing.tables --corner $${name%_*} --device $${name##*_} --out $(BUILD)/tables

$(BUILD)/tables/%_cmim.txt: manhattan/sizing/tables.py signoff/ctia.limits.toml
	$(PYTHON) -m manhattan.sizing.tables --corner $* --device cmim --out $(BUILD)/tables

# Fit the Pelgrom coefficients at tt only, from the kit's mismatch section
$(PELGROM): manhattan/sizing/mismatch.py manhattan/sizing/tables.py signoff/ctia.limits.toml
	$(PYTHON) -m manhattan.sizing.mismatch --corner tt --out $(BUILD)/tables

# Run the CTIA's switches at each corner, and the select switch's leakage at ff_hot_low
$(SWITCHES): $(BUILD)/tables/%.txt: manhattan/sizing/switches.py manhattan/sizing/tables.py manhattan/ctia/schedule.py manhattan/netlist/circuits.py signoff/ctia.limits.toml signoff/ctia.toml
	name=$*; $(PYTHON) -m manhattan.sizing.switches --corner $${name%_switch_*} --role $${name##*_} --out $(BUILD)/tables

# Size from the tables into build/, where signoff compares them with sizing/
sizing: tables
	$(MAKE) $(SIZING)

$(SIZING) &: $(TABLES) $(PELGROM) $(SWITCHES) $(wildcard manhattan/sizing/*.py)
	$(PYTHON) -m manhattan.sizing --tables $(BUILD)/tables --out $(BUILD)/sizing

# Copy a sizing that passed its checks over the committed files
update-sizing: sizing
	cp $(SIZING) sizing/

# Write every cell's GDS and schematic netlist into build/
layouts:
	$(PYTHON) -m manhattan.build --out $(BUILD)

# Write the xschem symbols from the circuit descriptions
views:
	$(PYTHON) -m manhattan.views --out $(BUILD)/views/symbols

# Write the control sources of the CTIA benches from the frame schedule, and the transfer
# bench's sequence from the committed sizing
SCHEDULE_FRAMES = 6
schedule:
	$(PYTHON) -m manhattan.ctia.schedule --frames $(SCHEDULE_FRAMES) --out $(BUILD)/benches/ctia_schedule.inc
	$(PYTHON) -m manhattan.ctia.transfer --sizing sizing/ctia.toml --out $(BUILD)/benches/ctia_transfer.inc

# Write the LEF abstract of each listed cell with Magic from its built GDS. The folder is
# emptied first, because signoff's rebuilt check holds its whole set of files to views/lef.
LEF_CELLS = ota_folded_cascode ota_bias ctia
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
lef: layouts
	rm -rf $(BUILD)/views/lef
	for cell in $(LEF_CELLS); do \
	  GDS=$(BUILD)/gds/$$cell.gds LEF=$(BUILD)/views/lef/$$cell.lef \
	  PORTS="$$(sed -n 's/^\.subckt [^ ]* //p' $(BUILD)/netlist/$$cell.spice)" \
	    magic -dnull -noconsole -rcfile $(MAGICRC) manhattan/views/lef.tcl </dev/null || exit 1; \
	done

# Hold every built GDS to the layout rules against its schematic netlist, and each listed
# cell to the kit's antenna rules
ANTENNA_CELLS = ctia
check-layout: layouts
	status=0; for gds in $(BUILD)/gds/*.gds; do \
	  cell=$$(basename $$gds .gds); \
	  $(PYTHON) -m manhattan.checks.layout_rules $$gds $(BUILD)/netlist/$$cell.spice || status=1; \
	done; \
	for cell in $(ANTENNA_CELLS); do \
	  $(PYTHON) -m manhattan.checks.antenna $(BUILD)/gds/$$cell.gds --out $(BUILD)/antenna || status=1; \
	done; exit $$status

# Extract the CTIA and its bias cell into build/extracted for the schedule test
extracted: layouts
	signoff extract signoff/ctia.toml ctia ota_bias

test:
	$(MAKE) pytest
	$(MAKE) check-layout
	$(MAKE) signoff

pytest: extracted
	$(PYTHON) -m pytest -v tests

# Only a last line of SIGNOFF PASS is signed off; OPEN means the pending rows
signoff: layouts sizing views schedule lef
	signoff run signoff/ctia.toml -v

# Sweep the matched primitives over sizes through drc and lvs, outside CI
sweep:
	$(PYTHON) tests/sweep_primitives.py $(BUILD)/sweep
	signoff run $(BUILD)/sweep/sweep.toml --only drc,lvs

# Run ota_loop and ctia_transfer at the crossings of the specification's ranges, outside CI
crossings: layouts schedule
	signoff sim signoff/crossings.toml ota_loop
	signoff sim signoff/crossings.toml ctia_transfer

# Run ota_loop at the crossings and draw its plots, outside CI
characterise: crossings
	$(PYTHON) -m manhattan.datasheet.plots --sim build/signoff/ctia-crossings.sim.ota_loop/spec --out doc/pictures

# Draw the CTIA transfer and INL plots of the user guide from the last full sign-off run
transfer-plots:
	$(PYTHON) -m manhattan.datasheet.transfer --spec build/signoff/ctia/spec --out doc/pictures

# Write doc/datasheet.rst and its plots from the full sign-off report and the crossings run
datasheet: characterise signoff
	$(PYTHON) -m manhattan.datasheet --report build/signoff/ctia/report.json --sim build/signoff/ctia-crossings.sim.ota_loop/spec --out doc/datasheet.rst

# Redraw the layout pictures of doc/primitives.rst
PICTURES = cmos_switch_sel nmos_ringed ota_mirror cap_array_ctia ota_folded_cascode ota_bias ota_pair ctia
pictures: layouts
	for cell in $(PICTURES); do \
	  klayout -zz -r doc/render_layouts.py -rd gds=$(BUILD)/gds/$$cell.gds -rd png=doc/pictures/$$cell.png; \
	done

clean:
	rm -rf $(BUILD)
