# xor/: gate 8, no cell of ours equals a cell of the kit's sg13g2_stdcell.gds (XOR of merged Activ, GatPoly,
# Metal1, each cell normalised on its prBoundary).
.PHONY: xor
GATES += xor
xor: venv cells
	$(NEED_KIT)
	$(PYTEST) xor
