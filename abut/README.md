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
| tests | `abut/test_array.py`, run by `make drc` (copies equal the library cells, no gap or overlap, site grid, row 1 mirrored sharing VDD, labels; bad rows name file:line) |
| users | the drc and lvs gates build their own array from the library in their run folders (`assemble()`), so they never read a stale copy |

To add a cell to the array: add its name to a row.
