# dp8, the pitch-matched datapath, on sky130hd
export DESIGN_NAME = dp8
export PLATFORM = sky130hd
export PLATFORM_DIR = $(FLOW_HOME)/platforms/$(PLATFORM)
export RESULTS_DIR = build/dp8

# The netlist and placement script are the generator's fresh copies in RESULTS_DIR. The committed
# ones in flow/dp8 must equal them, which sign-off compares.
export VERILOG_FILES = $(RESULTS_DIR)/netlist.v
export ADDITIONAL_LEFS = lef/efslice_site.lef $(sort $(wildcard cells/*/efslice__*.lef))
export ADDITIONAL_GDS = $(sort $(wildcard build/gds/efslice__*.gds))

# floorplan, also read by the slice generator
export DIE_AREA = 0 0 74.52 76.16
export CORE_AREA = 4.6 5.44 69.92 70.72
export PLACE_SITE = unithd
export ADDITIONAL_SITES = efslice_dh

# taps, placement and fill
export TAP_CELL_NAME = sky130_fd_sc_hd__tapvpwrvgnd_1
export TAPCELL_DISTANCE = 14
export PLACE_DENSITY = 0.5
export FILL_CELLS = sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8

# routing
export MIN_ROUTING_LAYER = met1
export MAX_ROUTING_LAYER = met5
export MIN_CLK_ROUTING_LAYER = met3
export ROUTING_THREADS = 2
export IO_PLACER_H = met3
export IO_PLACER_V = met2
