"""drc: the kit's run_drc.py on every cell and the abutment array (gate 1)."""
