# dp8 floorplan: rows, tracks and the power grid
set platform $::env(PLATFORM_DIR)
set results $::env(RESULTS_DIR)

# libraries and netlist
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
foreach lef $::env(ADDITIONAL_LEFS) {
    read_lef $lef
}
read_verilog $::env(VERILOG_FILES)
link_design $::env(DESIGN_NAME)

# rows
initialize_floorplan -site $::env(PLACE_SITE) -additional_sites $::env(ADDITIONAL_SITES) \
    -die_area $::env(DIE_AREA) -core_area $::env(CORE_AREA)
set block [ord::get_db_block]
source $platform/make_tracks.tcl

# A double cell has VGND on both outer edges, so it lines up with the kit rows only on an even
# kit row above an R0 first row.
set bottom ""
foreach row [$block getRows] {
    if {[[$row getSite] getName] eq $::env(PLACE_SITE)} {
        if {$bottom eq "" || [lindex [$row getOrigin] 1] < [lindex [$bottom getOrigin] 1]} {
            set bottom $row
        }
    }
}
if {$bottom eq ""} {
    error "dp8: initialize_floorplan made no $::env(PLACE_SITE) row"
}
if {[$bottom getOrient] ne "R0"} {
    error "dp8: the first kit row is [$bottom getOrient], not R0"
}
set core_y [lindex [$bottom getOrigin] 1]
set double_row [expr {2 * [[$bottom getSite] getHeight]}]
foreach row [$block getRows] {
    if {[[$row getSite] getName] in $::env(ADDITIONAL_SITES)} {
        if {([lindex [$row getOrigin] 1] - $core_y) % $double_row != 0} {
            error "dp8: double row [$row getName] is not on an even kit row"
        }
    }
}

# pdngen takes a double row for one row with ground below and power above, so it would put VDD
# on every other outer rail, which our cells use as ground. The double rows are taken out while
# it runs and put back after.
set double_rows {}
foreach row [$block getRows] {
    if {[[$row getSite] getName] in $::env(ADDITIONAL_SITES)} {
        lappend double_rows [list [$row getName] [$row getSite] {*}[$row getOrigin] [$row getOrient] \
            [$row getDirection] [$row getSiteCount] [$row getSpacing]]
        odb::dbRow_destroy $row
    }
}
source $platform/pdn.tcl
pdngen
foreach row $double_rows {
    odb::dbRow_create $block {*}$row
}

write_db $results/1_floorplan.odb
write_def $results/1_floorplan.def
