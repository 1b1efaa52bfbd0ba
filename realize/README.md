# realize: from sticks to GDS

1. `ngcell template template/neguard_hv.tmpl` derives the template's edges (NWell, ThickGateOx, pSD, device zones)
   from the kit's own rule values ($PDK_ROOT/.../drc/rule_decks/sg13g2_tech_default.json; never retyped) and
   writes `build/template/neguard_hv.json` for the other stages.
2. `ngcell plan cells/X/X.sticks --template ... -o X.plan.json --rings X.rings` places the devices (the model of
   the kit's nmosHV/pmosHV in `src/device.cpp`), puts each gate contact on the track grid between its device and
   the inner strap, gives each source/drain column grid access (a Metal1 stub when no column crosses it), draws
   the template's rails, tap loops (Activ + pSD + Cont + Metal1), NWell and ThickGateOx, routes the cell's nets
   with `route/`, makes pins of the routed pin layer, and checks its own output (5 nm grid, spacing between nets,
   minimum metal area) before anything is drawn. `X.rings` declares each tap loop and the channel it must enclose,
   for the ring checks (`rings/`).
3. `klayout -zz -r realize/realize.py -rd plans=... -rd out=build/lib/neguard_hv.gds` draws every plan into one
   GDS: SG13_dev PCells for the devices (each compared with the planner's model; a difference stops the build,
   `RLZ-0101`), made static as `<pcell>_<cell>_<device>`, and boxes/labels on the kit's layers (names from the
   kit's sg13g2.lyp).

`make cells` runs all three for every cell of `common/paths.CELLS`; `make figures` renders
`reports/figures/<cell>.png` for every cell.

## Incremental build

Every step writes a file whose make rule lists its true prerequisites, so `make lib` run twice rebuilds nothing
the second time (`make -q lib` exits 0) and a changed source rebuilds only what reads it:

| file | rebuilt when one of these is newer |
|---|---|
| `build/bin/ngcell`, `build/bin/ngrings` (core.mk) | a CMakeLists.txt, `src/` or `include/` file of utl, sticks, route, realize (ngcell) or utl, rings (ngrings); CMake then rebuilds what it needs |
| `build/template/neguard_hv.json` | `template/neguard_hv.tmpl`, ngcell, the kit's rule values |
| `build/cells/<cell>/<cell>.{plan.json,rings}` | the cell's sticks, `template/neguard_hv.tmpl`, ngcell, the kit's rule values |
| `build/lib/neguard_hv.gds` | every plan, the cell list, `realize.py` and the modules it imports, the kit's layer table |
| `build/lib/neguard_hv.cdl` | every cell's CDL, the cell list |
| `build/pex/<cell>/<cell>.pex.spice` | the GDS, `pex/extract.py` and its modules, the kit's magicrc |
| `build/lib/neguard_hv_<corner>_*.lib` | every pex netlist, GDS, CDL, the cell list, the spec, the characteriser's modules, the kit's HV models |
| `build/lib/neguard_hv.v` | the typ Liberty, `char/write_verilog.py`, `char/liberty.py` |
| `build/lib/neguard_hv.lef` | GDS, template JSON, CDL, the cell list, `lef/lefwrite.py` and its modules |
| `build/array/neguard_hv_array.gds` (`make array`) | GDS, CDL, template JSON, the rows, `abut/array.py` and its modules |

The cell list (the folders under cells/) is recorded in `build/lib/neguard_hv.cells`, rewritten only when it
differs, so adding or removing a cell rebuilds the views that hold every cell. The kit's files are prerequisites
too: without the kit, a build step stops with `nokit` even when its output is up to date.

## Tests (`make realize-test`)

- `test_realize.py`: plans are deterministic, per cell; each cell's plan holds exactly its CDL's devices and
  declares a tie loop around each; the GDS holds exactly each cell's plan plus the PCells; bad cells stop with
  a clear error (tests/cases/realize); ngcell without a kit says `nokit`; a wrong PCell model stops realize.py
  (on the first logic cell, `common.library.first_logic_cell()`).
- `test_incremental.py`: after one `make lib`, `make -q lib` exits 0 and `make -n lib` prints no recipe; make's
  dry runs with `-W FILE` (an imaginary touch, nothing is changed) show that each cell's sticks rebuild that
  cell's plan, the GDS and every view made from it and no other plan, that removing a cell from the list rebuilds
  the library views and no plan, that the template, a C++ source, a CDL, the extraction and each writer rebuild
  what reads them and nothing else, and that every module a generator imports (found with `modulefinder`) is a
  prerequisite of its output. Each rebuild case also makes `make -q lib` fail, so the up-to-date check can fail.
