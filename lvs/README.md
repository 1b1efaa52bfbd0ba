# lvs: gate 2, the kit's run_lvs.py, judged from the .lvsdb

run_lvs.py exits 0 on a mismatch, and a pin missing from the layout can read as "Match" in its
cross-reference. `lvs/run.py` therefore decides from the `.lvsdb` (klayout.db.LayoutVsSchematic) and the deck's
log: both netlists hold the top circuit; every circuit, net, pin, device and subcircuit pair has both sides and
status Match; device counts per class agree; the top circuit's ports are the same names on both sides (a lower
circuit may lack a pin only when every schematic instance leaves it floating, as in the array); the log says
"Congratulations! Netlists match." and never "Netlists don't match"; run_lvs.py did not crash.
`python -m lvs.run GDS CDL TOP [RUN_DIR] [--deep]` runs it by hand.

Cells with devices are compared alone (flat, about 4 s each) with `build/lib/neguard_hv.cdl`. The abutment array
is compared too (deep) against its generated schematic. A cell without devices (the filler) cannot be compared
alone by the kit's deck: it drops device-less circuits from both netlists and then reports a mismatch (seen
with and without `--no_simplify`). The filler is therefore checked in the array by the deck, and alone by
`lvs/devless.py` (KLayout's extractor over Metal2-Via1-Metal1-Cont-Activ: exactly the CDL's ports as separate
labelled nets, no other net, no transistor).

| test | what |
|---|---|
| `test_lvs_gate.py` | each cell matches its CDL; the array matches |
| `test_lvs_damage.py` (damage) | flat copies of the real inverter: the only Cont of MN1's gate removed, the Y wire cut between the two drains, the A label removed (the "Match" trap: our port check names it); a copied CDL with MN1's W one grid step wider and narrower; a library copy whose filler shorts VDD to VSS, in the array and alone. Each must be a mismatch; the undamaged flat copy must match |

Kit runs go two at a time (CI plans for two cores). Gate: `make lvs`, about 20-30 s.
