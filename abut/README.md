# abut: the abutment array

`abut/array.py` places the library's own cells (copied from `build/lib/neguard_hv.gds`, never redrawn) edge
to edge on the site grid, from the row description `neguard_hv_array.rows`: one row per line, bottom first.
Odd rows are mirrored about x (MX) and share the rail with the row below, as a placer does. Site width and
row height come from the template (`build/template/neguard_hv.json`); each cell's prBoundary must be
`[0,W]x[0,H]` with W a whole number of sites. The array's top cell `ng_hv_array` carries one supply label per
rail (VSS, VDD, VSS, ...), like a block's top, so that LVS knows its ports; `neguard_hv_array.cdl` is its
schematic (read after the library CDL).

| | |
|---|---|
| build | `make array` -> `build/array/neguard_hv_array.{gds,cdl}` (about 1 s) |
| tests | `abut/test_rows.py` (no kit): one test per cell of `common.paths.CELLS`, the rows must place it with a cell on both sides in an upright and in a mirrored row, next to itself, and next to a different cell on each side; a miss names the cell (`array.coverage_problems`, with its own just-inside and just-past cases). `abut/test_array.py`, run by `make drc`: each cell placed as a copy equal to the library cell, no gap or overlap, site grid, row 1 mirrored sharing VDD, one label per rail; bad rows name file:line |
| users | the drc and lvs gates build their own array from the library in their run folders (`assemble()`), so they never read a stale copy |

The rows are listed by hand. To add a cell to the library, add it to both rows between other cells and next to
itself; `abut/test_rows.py` names a cell that is missing or only at a row's end. `make array` rebuilds only when
the library, template, rows or `abut/array.py` changed.
