# Power grid of the neguard block. Metal1 followpins lie on the cells' rails (rail width from the template JSON,
# NG_RAIL_WIDTH); Metal4 straps tie every rail of a net together through via stacks (Metal1 rails alone leave
# each rail its own net in LVS). No Metal2 strap: the cells' signal pins are on Metal2, and the cells use
# Metal1..Metal3 inside; Metal4 is free for the straps.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width $::env(NG_RAIL_WIDTH) -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width $::env(NG_STRAP_WIDTH) -pitch $::env(NG_STRAP_PITCH) \
  -offset $::env(NG_STRAP_OFFSET)
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
