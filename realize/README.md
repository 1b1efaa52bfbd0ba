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
`reports/figures/ng_hv_inv_1.png`. Tests (`make realize-test`): plans are deterministic, bad cells stop with a
clear error (tests/cases/realize), ngcell without a kit says `nokit`, a wrong PCell model stops realize.py, and
the GDS holds exactly the plan plus the PCells.
