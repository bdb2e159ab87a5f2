# dp8 fill and routing
read_db $::env(RESULTS_DIR)/3_place.odb
set results $::env(RESULTS_DIR)

# fill
filler_placement $::env(FILL_CELLS)
check_placement

# routing
source $::env(PLATFORM_DIR)/fastroute.tcl
global_route
set_thread_count $::env(ROUTING_THREADS)
detailed_route -output_drc $results/5_route_drc.rpt

write_db $results/5_route.odb
write_def $results/5_route.def

# area by kind of cell, for doc/datapath.md
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set kinds {ours registers taps fill other}
foreach kind $kinds {
    set area($kind) 0.0
    set count($kind) 0
}
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    switch -glob -- [$master getName] {
        efslice__* { set kind ours }
        *__dfxtp_* { set kind registers }
        *__tapvpwrvgnd_* { set kind taps }
        *__fill_* { set kind fill }
        default { set kind other }
    }
    set area($kind) [expr {$area($kind) + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    incr count($kind)
}
set die [$block getDieArea]
set core [$block getCoreArea]
puts [format "dp8: die %.2f x %.2f um, core %.2f x %.2f um" \
    [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}] \
    [expr {double([$core dx]) / $dbu}] [expr {double([$core dy]) / $dbu}]]
foreach kind $kinds {
    puts [format "dp8: %s %d cells, %.2f um2" $kind $count($kind) $area($kind)]
}
report_design_area
