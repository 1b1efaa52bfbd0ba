"""Gate 9: the routed inverter chain (OpenROAD-flow-scripts, kit DRC and LVS, OpenSTA)."""
