"""Gate 9: the routed block, a chain of every logic cell (OpenROAD-flow-scripts, kit DRC and LVS, OpenSTA)."""
