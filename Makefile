# efslice: cells, views and sign-off
PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CELLS := inv_4 nand3_2 nor2_2 a22oi_2 o21ai_2 a21oai_2
SIGNOFF := signoff/efslice.toml
EXTRACTED := $(CELLS:%=build/extracted/efslice__%.spice)
CELL_GDS := $(CELLS:%=build/gds/efslice__%.gds)
CORNERS := tt_025C_1v80 ss_100C_1v60
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
include flow/dp8/config.mk
DP8 := $(RESULTS_DIR)

.PHONY: all views build gds extract characterise characterise_check check test pn_check poly7 effort effort_run \
	signoff signoff_run cell clean \
	datapath dp8_netlist proof dp8_floorplan dp8_place pitch dp8_global_place dp8_route dp8_gds

# views, the placed datapath, the Liberty of each corner with the Verilog delays taken from it, and
# the effort page from the cells' extracted netlists
all: views
	$(MAKE) --no-print-directory datapath
	cp $(DP8)/netlist.v $(DP8)/place.tcl flow/dp8/
	$(MAKE) --no-print-directory extract characterise
	mkdir -p lib
	for corner in $(CORNERS); do cp build/lib/$$corner/efslice__$$corner.lib lib/; done
	$(BIN)/efslice build $(CELLS) --update
	$(MAKE) --no-print-directory effort_run
	cp build/effort/effort.md doc/effort.md

$(VENV)/installed: pyproject.toml
	$(PYTHON) efslice/python_version.py
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# views into build/ and the committed copies under cells/
views: $(VENV)/installed
	$(BIN)/efslice build $(CELLS) --update

# views, extracted netlists and Liberty into build/ only, for sign-off against the committed copies
build: $(VENV)/installed
	$(BIN)/efslice build $(CELLS)
	$(MAKE) --no-print-directory extract characterise

extract:
	signoff extract $(SIGNOFF)

# every cell at every corner into build/lib/CORNER/, sessions side by side on every core
characterise:
	$(BIN)/efslice characterise $(CORNERS:%=--corner %)

# the characteriser against second decks, a 1 ps run and hand figures, on the extracted netlists
characterise_check:
	$(BIN)/python -m pytest -q -m extracted tests/extracted

# GDS alone, for the fault builds. python -m takes the package from this folder, which the
# installed command would not.
gds:
	$(BIN)/python -m efslice layout $(CELLS)

cell: $(VENV)/installed
	$(BIN)/efslice build $(CELL) --update

test: $(VENV)/installed
	$(BIN)/python -m pytest -q

pn_check: $(VENV)/installed
	$(BIN)/python -m efslice.pn_ratio --check

# poly.7 on P diffusion of every built cell. Magic's tech file leaves pfethvt out of poly.7 and
# sign-off's KLayout deck has none, so we measure it ourselves.
poly7:
	$(BIN)/python -m efslice.poly7 $(CELL_GDS)

# g and p of every cell, fitted from ngspice on the extracted netlists, into build/effort/
effort: build
	$(MAKE) --no-print-directory effort_run

effort_run:
	$(BIN)/python -m efslice.effort_bench --netlist $(EXTRACTED) --table build/effort/effort.md

# dp8: netlist and placement script from the slice description, proved equal to the RTL, then the
# pitch-matched flow to a routed GDS, stopping at the first check that fails
datapath: $(VENV)/installed
	$(MAKE) --no-print-directory dp8_netlist proof dp8_place pitch dp8_global_place dp8_route dp8_gds

dp8_netlist:
	$(BIN)/python -m efslice.datapath.block --out $(DP8)

proof:
	$(BIN)/python -m efslice.datapath.proof $(DP8)/netlist.v

dp8_floorplan: dp8_netlist
	rm -f $(DP8)/1_floorplan.odb $(DP8)/1_floorplan.def
	openroad -exit -no_init -log $(DP8)/1_floorplan.log flow/dp8/floorplan.tcl > /dev/null
	$(BIN)/python -m efslice.datapath.rails $(DP8)/1_floorplan.def

# The slice_widened fault runs this and pitch alone, on a copy with its patch.
dp8_place: dp8_floorplan
	rm -f $(DP8)/2_slices.odb $(DP8)/placed.def
	openroad -exit -no_init -log $(DP8)/2_slices.log $(DP8)/place.tcl > /dev/null

pitch:
	$(BIN)/python -m efslice.datapath.pitch $(DP8)/placed.def

# The slices must still be in line after detailed placement, and every cell near a tap of its row.
dp8_global_place:
	rm -f $(DP8)/3_place.odb $(DP8)/3_place.def
	openroad -exit -no_init -log $(DP8)/3_place.log flow/dp8/global_place.tcl > /dev/null
	$(BIN)/python -m efslice.datapath.pitch $(DP8)/3_place.def
	$(BIN)/python -m efslice.datapath.taps $(DP8)/3_place.def

# The tap check runs again with the fill in place.
dp8_route:
	rm -f $(DP8)/5_route.odb $(DP8)/5_route.def
	openroad -exit -no_init -log $(DP8)/5_route.log flow/dp8/route.tcl > /dev/null
	$(BIN)/python -m efslice.datapath.taps $(DP8)/5_route.def

dp8_gds:
	$(BIN)/python -m efslice.datapath.stream $(DP8)/5_route.def $(DP8)/5_route.gds \
		--lef $(PLATFORM_DIR)/lef/sky130_fd_sc_hd.tlef $(PLATFORM_DIR)/lef/sky130_fd_sc_hd_merged.lef $(ADDITIONAL_LEFS) \
		--gds $(PLATFORM_DIR)/gds/sky130_fd_sc_hd.gds $(ADDITIONAL_GDS) --map flow/dp8/layers.map

signoff: build
	$(MAKE) --no-print-directory signoff_run

signoff_run:
	signoff run $(SIGNOFF)

# each stage prints its wall time, for the CI budget
check: $(VENV)/installed
	@for stage in test pn_check build poly7 characterise_check datapath effort_run signoff_run; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$stage || exit 1; \
		echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
