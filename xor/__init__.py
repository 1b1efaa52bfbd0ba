"""xor: our cells against every cell of the kit's sg13g2_stdcell.gds (gate 8)."""
