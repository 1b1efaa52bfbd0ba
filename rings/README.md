# rings: ring and well checks (gate 3)

Checks the guard loops and wells on the GDS as built, not on what the generator meant to draw.
`ngrings` (C++17, Boost.Polygon and Boost.Graph) reads a layer export written by KLayout and a declarations
file, and prints each problem with an `RNG-NNNN` id. It exits 0 only when every check passes.

| file | what |
|---|---|
| `include/neguard/rings.hpp`, `src/*.cpp` | library `neguard_rings` (readers, regions, connectivity, checks) and the CLI `ngrings` |
| `test/test_rings.cpp` | ctest unit tests on small made-up layouts: each check's pass side and the case just past it |
| `export_layers.py` | GDS top cell -> layer export (klayout.db: flatten, merge, cut into rectangles) |
| `declarations.py` | reads `.rings` files; expands them through a GDS hierarchy for arrays and blocks |
| `run.py` | export + expand + `ngrings` with the kit's rule values, for one top cell |
| `damage.py` | damaged copies of the real cell for the limit cases |
| `test_rings.py` | the gate: each cell, the array, the damage cases |
| `test_declarations.py`, `test_export.py` | the two Python helpers |

## Running

    make core        # builds build/bin/ngrings (and the ctest test_rings)
    make rings       # the gate: pytest rings/ (builds ngrings, the library and the array first when stale)
    python -m rings.run build/lib/neguard_hv.gds ng_hv_inv_1     # one cell by hand, into build/run/rings/
    ngrings --layers X.layers --decl X.rings --rules $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json

NW.b1 and the grid are read from the kit's `sg13g2_tech_default.json` (`drc_rules.NW_b1`, `drc_rules.grid`):
ngrings reads NW.b1 itself with Boost.PropertyTree. The track used for the gap case is the spec's
`template.track_pitch`. Times here: ngrings 1-3 ms on a cell or the 10-cell array; one export about 0.1 s;
the whole gate (31 tests) about 0.4 s; `make core` adds about 20 s the first time it compiles rings.

## What is checked

Tie regions are derived as the kit's LVS derives them (`general_derivations.lvs`):
**ptap** = Activ AND pSD, NOT NWell, NOT GatPoly; **ntap** = Activ NOT pSD, AND NWell, NOT GatPoly.

| id | check | fails when |
|---|---|---|
| RNG-0101 | closed | no connected piece of the loop's tie region has a hole strictly around the declared point. The message names the loop and where the gap is: the tie region is closed with growing square elements until a hole forms, and the bridges whose removal opens it again are reported (`gap at (x0, y0)-(x1, y1) (0.42 x 0.36 um)`) |
| RNG-0111 | width | a morphological opening (square element) with the declared width loses that enclosure. Done with coordinates doubled (erode by w - 1, dilate back by w - 1), so it is exact: a band of exactly the declared width passes, one nm narrower fails. Reports the narrowest width and where it is |
| RNG-0121 | tied | the loop carries no Cont |
| RNG-0122 / 0123 / 0124 | tied | its contacts reach metal with no label / labels without the declared net / the declared net and another (a short) |
| RNG-0131 | guarded | a MOS channel (Activ AND GatPoly) is not inside the hole of a declared loop of its kind: NMOS (outside NWell) needs a ptap loop, PMOS an ntap loop. This is what keeps an empty `.rings` file from passing. `--allow-unguarded` turns it off (for test structures without rings) |
| RNG-0141 | wells | an NWell is not tied: no N+ tie, ties without Cont, or ties reaching no label |
| RNG-0143 | wells | an NWell's ties reach several nets |
| RNG-0144 | wells | two NWells of different domains are closer than NW.b1 (Euclidean, exact in integers). An untied well is a domain of its own |
| RNG-0151 | input | the declarations are for another cell than the export (nothing else is checked) |
| RNG-0001..0099 | input | bad export, declarations, rules file or arguments; the message names file:line. One id per message, each listed in `messages.txt` |

Connectivity: tie pieces, Metal1 and Metal2 pieces are nodes; a Cont overlapping (with area) a tie piece and a
Metal1 piece joins them, a Via1 joins Metal1 and Metal2 (Boost.Graph `connected_components`). A label names the
metal piece under its origin (edges count). A well's domain is the set of nets its N+ ties reach. NWells that
share an nBuLay are one well.

Limits (by design, for now): Manhattan geometry only (a non-Manhattan piece in the export is an input error);
when several loops of one kind enclose the same point, the innermost is the one measured; in abutted rows,
a device enclosed by a larger merged loop counts as enclosed (that is what "a hole around the point" means).
ThickGateOx is exported but no check reads it yet.

## Layer export format (`*.layers`, written by `export_layers.py`)

    # ngrings layers v1               (exactly this first line)
    top ng_hv_inv_1
    dbu 0.001                         (only nm is accepted)
    layer Activ 1/0                   one per layer, even when empty: Activ pSD NWell nBuLay GatPoly ThickGateOx Cont Metal1 Via1 Metal2
    box Activ -180 -180 2580 180      merged, non-overlapping rectangles, integer nm
    poly LAYER n x1 y1 ... xn yn      a piece that is not a rectangle (Manhattan only)
    text Metal1 VDD 1200 6720         labels from the text (x/25) and pin (x/2) purposes of Metal1 and Metal2
    end 111                           number of box/poly/text records: a truncated file is an error

Layer numbers come from the kit's `sg13g2.lyp` through `common/layers.py`.

## Declarations format (`build/cells/<cell>/<cell>.rings`, written by the sticks pipeline)

    # ngrings declarations v1, units nm
    cell ng_hv_inv_1
    loop MN1.ring kind=ptap net=VSS width=360 encloses=1190,910
    loop MP1.ring kind=ntap net=VDD width=360 encloses=1240,5510

- The first line must start with `# ngrings declarations v1`. Other `#` lines and blank lines are ignored.
- One `cell` line (the GDS cell name), before any `loop`. A cell with no devices has no `loop` lines, but
  needs its file (the fill: `cell ng_hv_fill_1` only): every cell of the library must have one.
- `loop NAME` then four keys, each exactly once, in any order: `kind` (`ptap` | `ntap`), `net` (the label
  the loop's Metal1 carries), `width` (positive integer nm: the strap width the loop must keep everywhere),
  `encloses=x,y` (integer nm in the cell's coordinates, a point inside the guarded device's channel; it must
  not lie on the loop itself). Names are unique in the file.
- Every MOS channel of the cell must lie inside the hole of a declared loop of its kind (RNG-0131).

Expanded declarations (arrays, blocks): `declarations.py` walks the GDS hierarchy of the top cell; for every
placed instance of a cell that has a `.rings` file it writes the loops transformed to the top, named with the
instance path `cell@x,y[:orient]/.../LOOP` (origin in nm, orientation `r90 r180 r270 m0 m45 m90 m135`, none for
r0), e.g. `ng_hv_inv_1@2880,13440:m0/MN1.ring`. It does not descend below a cell that has declarations.
The library's cells (`common.paths.CELLS`) must have a `.rings` file wherever they occur.

## The gate's cases (`test_rings.py`; built from the real cell in build/run/rings/)

Every cell of `common.paths.CELLS` is checked (one test per cell); the damaged copies are made of the first logic
cell (`common.library.first_logic_cell()`, today the inverter).

| case | expected |
|---|---|
| each cell from build/lib/neguard_hv.gds (`test_cell_clean[<cell>]`) | pass; it declares a loop of each kind its CDL's devices need (nmos: ptap, pmos: ntap), every declared loop is checked, and its one well is tied to VDD (a filler has no loops but its well) |
| `ng_hv_array` from build/array/neguard_hv_array.gds | pass; exactly the loops of every cell placed by the rows |
| one track (spec `track_pitch`) of Activ cut through the band above the declared point, each loop | RNG-0101 naming the loop and the cut |
| a notch one grid step deep along one track of the ptap band | RNG-0111, narrowest = width - grid; the same notched loop declared at width - grid passes |
| the real cell declared one grid step wider than drawn / exactly as drawn | RNG-0111 on each loop / pass |
| every Cont on a loop removed (ptap; ntap) | RNG-0121 (ntap also RNG-0141: the well is untied) |
| two copies of the logic cell, VDD and VDD2 wells, NW.b1 - grid / NW.b1 apart | RNG-0144 / pass |
| the same with both wells on VDD at NW.b1 - grid | pass (NW.b1 is for different nets) |
