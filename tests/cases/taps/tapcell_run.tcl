# The tap check's cases from a real tapcell run on the placed dp8 slices, with or without end caps
# (ENDCAP=1 or 0), run from the repository root after make dp8_place
set odb build/dp8/2_slices.odb
set tap sky130_fd_sc_hd__tapvpwrvgnd_1
set density 0.5

if {![info exists ::env(ENDCAP)] || $::env(ENDCAP) ni {0 1}} {
    error "tapcell_run: set ENDCAP to 1 (the kit tap as end cap) or 0 (no end caps)"
}
set endcap $::env(ENDCAP)
set name [expr {$endcap ? "tapcell_endcap" : "tapcell_no_endcap"}]
set command "ENDCAP=$endcap openroad -exit -no_init tests/cases/taps/tapcell_run.tcl"

read_db $odb

# taps
if {$endcap} {
    tapcell -distance 14 -tapcell_master $tap -endcap_master $tap
} else {
    tapcell -distance 14 -tapcell_master $tap
}

# The first global placement runs without the pins, which then go where the cells pull them,
# and the second runs with them in place.
global_placement -density $density -skip_io
place_pins -hor_layers met3 -ver_layers met2
global_placement -density $density
detailed_placement
check_placement

# the case, with its generator on the first line
file mkdir build/taps
write_def build/taps/$name.def
set in [open build/taps/$name.def]
set text [read $in]
close $in
set out [open tests/cases/taps/$name.def w]
puts $out "# Written by OpenROAD from tests/cases/taps/tapcell_run.tcl ($command) on $odb"
puts -nonewline $out $text
close $out
