# Static timing of the routed block at one corner (run by block/flow.py with openroad):
#   Liberty of the corner, the routed .odb, the spec's SDC (clock, IO, limits, derates), the corner's RC
#   (the platform's setRC.tcl scaled by the spec's rc pair), parasitics estimated on the routed block's global
#   routes (the guides its detailed routes follow) and written out as SPEF; or, with NG_SPEF, a SPEF of the
#   detailed routes (OpenRCX) already scaled to the corner.
# Prints `NG key value` lines that flow.py reads; the full reports go to NG_OUT.*.
read_liberty $::env(NG_LIB)
read_db $::env(NG_ODB)
read_sdc $::env(NG_SDC)
if { [info exists ::env(NG_SPEF)] && $::env(NG_SPEF) ne "" } {
  # Cross-check: OpenRCX extraction of the detailed routes, scaled by the corner's rc pair (flow.py).
  read_spef $::env(NG_SPEF)
} else {
  source $::env(NG_RC)
  estimate_parasitics -global_routing -spef_file $::env(NG_OUT).spef
}

set out $::env(NG_OUT)
report_checks -path_delay max -fields {slew cap fanout input_pins} -digits 4 > $out.setup.rpt
report_checks -path_delay min -fields {slew cap fanout input_pins} -digits 4 > $out.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -verbose > $out.limits.rpt

proc ng { key value } { puts "NG $key $value" }
ng setup_ws [sta::worst_slack -max]
ng hold_ws [sta::worst_slack -min]
ng setup_violations [sta::endpoint_violation_count max]
ng hold_violations [sta::endpoint_violation_count min]
foreach check { slew capacitance fanout } {
  ng max_${check}_slack [sta::max_${check}_check_slack]
  ng max_${check}_limit [sta::max_${check}_check_limit]
  ng max_${check}_violations [sta::max_${check}_violation_count]
}
foreach net [get_nets *] {
  set name [get_full_name $net]
  ng wire_cap_F:$name [$net wire_capacitance [sta::cmd_scene] max]
  ng net_cap_F:$name [$net capacitance [sta::cmd_scene] max]
}
foreach inst [get_cells *] {
  ng cell:[get_full_name $inst] [get_property [get_lib_cells -of_objects $inst] name]
}
