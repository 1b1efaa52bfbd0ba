# repair_design always runs in the place stage and stops with RSZ-0022 when the library has no buffer (ours has
# none). The netlist is frozen (pre_floorplan.tcl), so the step has nothing to do: replace it by a report.
proc repair_design_helper { } {
  puts "neguard: repair_design skipped (library has no buffer; netlist is dont_touch)"
}
