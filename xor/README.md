# xor: gate 8, no cell equals a kit cell

`xor/xor.py` takes merged Activ, GatPoly and Metal1 (drawing) of each cell, flattened and moved so that its
prBoundary starts at the origin, and XORs them with every cell of the kit's `sg13g2_stdcell.gds` (84 cells, well
under a second). Two cells are equal when all three layers XOR to nothing; the gate fails on any equal pair. One
test per cell of `common.paths.CELLS` (`test_no_cell_equals_a_kit_cell[<cell>]`), and one that every cell was
compared.
`python -m xor.xor` runs it by hand.

Damage (`test_xor.py`): a probe cell rebuilt at test time in a run folder from a kit cell's shapes (moved
elsewhere, its Metal1 cut into pieces) must be found equal to that kit cell (inv_1, nand2_1, dfrbp_1); the same
probe with one Metal1 edge moved by one grid step must not be equal (and differ on Metal1 only). Never
committed. Gate: `make xor`, under 1 s.
