# char/ — characterisation, Liberty, Verilog model, gates 6 and 7, the comparison report

| command | what it does | time (2 cores) |
|---|---|---|
| `make liberty` | ngspice characterisation of every cell at the spec's `typ` and `slow` corners → `build/lib/neguard_hv_{typ_3p30V_25C,slow_3p00V_125C}.lib` | ~30 s |
| `make verilog` | `build/lib/neguard_hv.v` from the typ Liberty | < 1 s |
| `make liberty-promote` / `make verilog-promote` | copy the regenerated Liberty to `views/lib/`; write `views/verilog/` from the committed typ Liberty (only when a developer means to change the views) | |
| `make lib-check` | gate 6 (`test_lib_check.py`, `test_verilog.py`, `test_char_units.py`) | ~45 s incl. `make liberty` |
| `make indep` | gate 7 (`test_indep.py`, `test_report.py`) | ~2 min |
| `make reports` | regenerates `reports/ng_hv_inv_1_vs_sg13g2_inv_1.md` | ~10 s |

Every ngspice run: one thread (`set num_threads=1` in a `.spiceinit` beside the deck, the kit's own file
otherwise), `PDK=ihp-sg13g2`, at most two processes at once (`common/ngspice.py`), its own folder under
`build/run/`. No seeds are involved (no Monte Carlo); limits are counts, never seconds.

## Files

- `netlist.py` — the netlist being characterised, and **the one switch** `SOURCE`: `"pex"` (the Magic RC
  netlist `build/pex/<cell>/<cell>.pex.spice`, parasitic R × the corner's `r`, C × `c` from the spec's
  `rc_corners`) or `"cdl"` (hand CDL, bring-up only). Port order is read from each netlist's `.subckt` header.
  `dc_view()` shorts the parasitic R for the DC (leakage) runs: Magic's milliohm resistors make ngspice's
  supply current noisy at 1e-13 A, above the cell's leakage at 25 C.
- `cells.py` — pin directions per cell (everything else is measured).
- `characterise.py` — the characteriser. One deck per input transition, one copy of the cell per output load,
  each copy with its own input and supply sources; waveforms read from the raw file and measured in Python.
  Table indices, the input-capacitance point (`REF_POINT`) and every definition are in its docstring.
- `write_liberty.py` — the Liberty writer (units, thresholds and defaults from the spec; area from the
  cell's prBoundary in `build/lib/neguard_hv.gds`). `python -m char.write_liberty --corner typ`.
- `write_verilog.py` — the Verilog model from the Liberty file: one module per cell, ports without VDD/VSS
  (as the kit's `sg13g2_stdcell.v`), `specify` delays = `cell_rise`/`cell_fall` at table point
  `index_1[2], index_2[2]` (0.15 ns, 15 fF). Icarus honours them only with `iverilog -gspecify`; without it the
  model is functional (zero delay). The filler is `module ng_hv_fill_1 ();`.
- `indep.py` — gate 7's independent benches, written apart from the characteriser: pulse train, `.meas` in the
  deck, input capacitance by charge integration, rc factors as ngspice parameters, leakage from a `.dc` sweep,
  FO4 from a ring oscillator. Also runs the kit's `sg13g2_inv_1` (schematic spice, `cornerMOSlv.lib mos_tt`).
- `liberty.py` — a small Liberty reader (ours and the kit's) and bilinear interpolation.
- `checks.py` — the judging functions of gates 6 and 7 (used by the tests, also on damaged copies).
- `damage.py` — plants faults in copies of our Liberty files (tests only).
- `report.py` — the comparison report (figures, FO4 chain bench, markdown).

## Definitions (Liberty)

- Delays 50 %→50 %, transitions 20–80 % (spec), linear input ramp whose 20–80 % time is the table index.
- Indices: input transition 0.02 … 3.0 ns (the spec's `default_max_transition`), load 0.001 … 0.3 pF
  (`default_max_capacitance`), 7×7 (spec `table_size`).
- `rise_power` / `fall_power` (pJ): energy from VDD over the output edge, minus C_load·VDD² on a rising output
  (STA adds the 0.5·C·V² per transition itself). It can be negative on a falling output at fast inputs: the
  input's charge on the PMOS gate returns through VDD; the two edges sum to the true energy per cycle.
- `rise_capacitance` / `fall_capacitance`: charge into A during the input ramp / VDD, at `REF_POINT`
  (0.15 ns, 15 fF); `capacitance` is the larger of the two.
- Output pin `max_capacitance` (`characterise.max_output_load`): the largest load at which the worse of
  `rise_transition`/`fall_transition` stays within the spec's `default_max_transition` at every input transition
  of the index (the largest one is the worst here), read from the tables with linear interpolation in the load
  axis as STA reads them (first crossing from the small-load side), rounded DOWN to the 6 significant digits the
  writer prints, never above `default_max_capacitance` (which stays the library default). Committed:
  `ng_hv_inv_1` Y 0.269806 pF (typ), 0.168692 pF (slow), both set by the 3 ns input and the rising output.
- `leakage_power` per input state: static power from the supply and the input (gate leakage);
  `cell_leakage_power` is the maximum over the states. The filler has no devices: 0.

## Gate 6 (lib-check) and its tolerances

- Every figure of `build/lib` within 1 % of `views/lib`, or 0.5 ps for figures of the delay/transition tables
  (spec `tolerances.liberty_regen`); strings and the group structure equal.
- OpenSTA (`sta`) reads each corner file, committed and regenerated, without a warning or error.
- Off-grid re-simulation: the A→Y arc at the midpoint of `index_1[3..4]` and `index_2[3..4]` by `indep.py`,
  all four timing tables within 5 % or 2 ps (the larger; spec `tolerances.arc_resim`) of the bilinear value.
- Limit cases: one figure 1.1 % off fails / 0.9 % passes (both signs; a delay figure, and capacitance,
  leakage and the output pin's `max_capacitance`, which have no absolute allowance); 0.6 ps off a 20 ps figure fails / 0.4 ps passes; re-sim judge at
  5.1 % fails / 4.9 % passes and 2.1 ps / 1.9 ps on a 20 ps figure; the whole gate on a damaged copy in a run
  folder (1.1 % fails, 0.9 % passes); a delay halved is caught by the comparison and by the re-simulation (and by
  gate 7 in `test_indep.py`). The Verilog model: the committed file is the generator's output on the committed
  Liberty, and run in Icarus it gives the Liberty's function and delays (a 2 ps change or a `buf` is caught).

## Gate 7 (indep) and its tolerances

At **every** grid point (49 per corner, both corners) the independent bench is compared with the committed
Liberty: delays and transitions 3 % or 1 ps, internal energy 5 % or 1 fJ, capacitances 2 %, leakage 5 %
(`checks.TOL7`; the two benches agree within ~0.5 %). Rise/fall order is asserted wherever the bench tells the
two apart by more than twice the tolerance (≥ 10 points per pair, checked). The output pin's `max_capacitance`:
the bench (`indep.arc`) at the stated load and the largest input transition of the index gives a worse output
transition within 3 % (`TOL7` transition) of `default_max_transition` and not above it, and above it at 1.1× the
stated load (`checks.check_max_capacitance`; a pin at the library default only has to be not above it; above the
default fails). Also: function and timing_sense
(DC and transient), `nom_voltage`/`nom_temperature` equal the spec corner, the filler has no devices and no
leakage. Damage, each on a copy: ×2 and ×0.5 of every table and of each capacitance/leakage figure, each
rise/fall pair swapped, timing_sense swapped, the slow file with typ tables or header, leakage min-for-max,
capacitance min-for-max, a wrong function, `max_capacitance` doubled / set to the default 0.3 pF / halved (each
caught by that check alone), and its judge just inside and just past each limit (3.0 ns +0.1 ps fails; 2.9 %
below passes, 3.1 % fails; at 1.1× equal to the limit fails, 0.1 ps above passes; above the default fails).

The report (`test_report.py`): the committed file equals a regeneration (1 %), and each figure agrees with an
independent source: our figures with `indep.py` on our netlist (5 % where the report interpolates our tables at
the kit's index values, 2 % capacitance, 5 % leakage), the kit's Liberty figures with `indep.py` on the kit's
schematic netlist (15 %: IHP characterised the extracted layout, the kit ships only the schematic; they measured
2–10 % apart; rise/fall order asserted; capacitance 4 %, which separates the larger from the smaller of the kit's
rise/fall), FO4 from a ring oscillator (3 %), area from the LEF views, row height from our LEF SITE and the kit's
GDS. Damage: ×2 on every row and column, rise/fall swapped, min for max (leakage, capacitance), a 2 % hand edit.
