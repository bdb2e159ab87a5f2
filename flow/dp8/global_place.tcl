# dp8 placement: taps, the tree and registers around the FIRM slices
read_db $::env(RESULTS_DIR)/2_slices.odb
source $::env(PLATFORM_DIR)/setRC.tcl

# The kit tap is the end cap as well, because the platform's tapcell staggers its taps between
# rows and leaves the ends of every other row without a tap in that row.
tapcell -distance $::env(TAPCELL_DISTANCE) -tapcell_master $::env(TAP_CELL_NAME) \
    -endcap_master $::env(TAP_CELL_NAME)

# cells, then pins, then cells again near their pins
global_placement -density $::env(PLACE_DENSITY) -skip_io
place_pins -hor_layers $::env(IO_PLACER_H) -ver_layers $::env(IO_PLACER_V)
global_placement -density $::env(PLACE_DENSITY)
detailed_placement
check_placement -verbose

write_db $::env(RESULTS_DIR)/3_place.odb
write_def $::env(RESULTS_DIR)/3_place.def
