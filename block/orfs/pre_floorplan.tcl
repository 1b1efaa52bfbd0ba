# Before floorplan: connect the supply pins, then freeze the netlist. Every instance and every signal net of the
# structural netlist is dont_touch, so no resizer, buffer-removal or clone step of the flow can change what it
# asked for. The connection comes first because global_connect skips dont_touch instances; the supply nets
# stay touchable (pdn.tcl gives them pins, and ODB refuses a pin on a dont_touch net).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells *]
set n 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] == "SIGNAL" } {
    $net setDoNotTouch 1
    incr n
  }
}
puts "neguard: [llength [get_cells *]] instances and $n signal nets set dont_touch"
