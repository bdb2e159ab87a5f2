# dp8's floorplan grid twice: pdngen with the efslice_dh rows present, then with them removed
set platform $::env(FLOW_HOME)/platforms/sky130hd
set here [file dirname [info script]]
if {[info exists ::env(RAILS_CASES)]} {
  set out $::env(RAILS_CASES)
} else {
  set out $here
}

proc write_case {path} {
  write_def $path.tmp
  set input [open $path.tmp]
  set text [read $input]
  close $input
  file delete $path.tmp
  set output [open $path w]
  set command "openroad -exit -no_init tests/cases/rails/grid.tcl"
  puts -nonewline $output "# written by tests/cases/rails/grid.tcl ($command)\n$text"
  close $output
}

# design
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_lef lef/efslice_site.lef
foreach lef [lsort [glob cells/*/efslice__*.lef]] {
  read_lef $lef
}
read_verilog flow/dp8/netlist.v
link_design dp8

initialize_floorplan -site unithd -additional_sites efslice_dh \
  -die_area {0 0 74.52 76.16} -core_area {4.6 5.44 69.92 70.72}
source $platform/make_tracks.tcl
set block [ord::get_db_block]

# grid with the double rows present
source $platform/pdn.tcl
pdngen
write_case $out/rows_present.def

# Ripped up and built again without the double rows, because pdngen takes each 5.44 um row as
# one row with ground below and power above.
pdngen -ripup
pdngen -reset
set doubles {}
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "efslice_dh"} {
    lappend doubles [list [$row getName] [$row getSite] {*}[$row getOrigin] [$row getOrient] \
      [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
  }
}
source $platform/pdn.tcl
pdngen
foreach double $doubles {
  lassign $double name site x y orient direction count spacing
  odb::dbRow_create $block $name $site $x $y $orient $direction $count $spacing
}
write_case $out/rows_recreated.def
