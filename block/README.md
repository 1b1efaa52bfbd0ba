# block/ — gate 9 (`block`): the routed inverter chain

A chain of 8 `ng_hv_inv_1` (`din` -> `dout`) with `ng_hv_fill_1` fill, placed and routed by
OpenROAD-flow-scripts (`$FLOW_HOME`) on the project's own SITE, LEF (`views/lef`), Liberty (`views/lib`), GDS and
CDL (`build/lib`), with no kit cell in it, then signed off with the kit's DRC and LVS and with OpenSTA.

| file | what it does |
|---|---|
| `chain.py` | the structural Verilog netlist (SYNTH_NETLIST_FILES: no Yosys) |
| `sdc.py` | the SDC from the spec: virtual clock (the chain has no register), period, uncertainty, IO delays, input transition, load, max transition/capacitance/fanout, derates (`make block-sdc`) |
| `rc.py` | `setRC_<corner>.tcl`: the platform's setRC.tcl with R x r and C x c of the corner's rc pair, exact decimals (`make block-rc`) |
| `flow.py` | runs it all into one run folder and writes `summary.json` (`make block-flow`) |
| `orfs/config.mk` | the ORFS design config (the installed ihp-sg13g2 platform, with its cell files replaced by ours) |
| `orfs/pdn.tcl` | Metal1 followpins on the rails + Metal4 straps with via stacks that tie all rails of a net (no Metal2: the A/Y pins are on Metal2) |
| `orfs/make_tracks.tcl` | `make_tracks` as the tech LEF says (the platform's script swaps the pitches) |
| `orfs/tapcell.tcl` | no tap cells: the cells ring themselves with tap loops |
| `orfs/pre_floorplan.tcl` | connects VDD/VSS, then sets every instance and signal net dont_touch |
| `orfs/pre_resize.tcl`, `orfs/pre_cts.tcl` | replace repair_design (stops with RSZ-0022: no buffer in the library) and CTS (no clock net) by a report |
| `orfs/sta.tcl`, `orfs/rcx.tcl`, `orfs/dump.tcl` | STA at one corner, OpenRCX extraction, list of the routed block's instances |

Also set to keep the netlist as written: DONT_BUFFER_PORTS, GPL_TIMING_DRIVEN=0, SKIP_REPAIR_TIE_FANOUT,
SKIP_CTS_REPAIR_TIMING, SKIP_INCREMENTAL_REPAIR, SKIP_LAST_GASP, RECOVER_POWER=0, REMOVE_ABC_BUFFERS=1 (it finds no
buffer and every instance is dont_touch). The gate checks the result, not the settings: the routed .odb must hold
exactly the chain's instances and connections plus fill.

## What the gate checks (`make block`, about 1.5-2 minutes on 2 cores)

- netlist: routed .odb = structural netlist + fill cells; every master is a MACRO of our LEF (a kit cell fails).
- DRC: the kit's `run_drc.py --no_density --mp=1 --density_thr=1` (extra rules on) on the merged GDS: zero items,
  and the exit code agrees with the .lyrdb item count.
- LVS: `write_cdl -include_fillers -masters build/lib/neguard_hv.cdl` from the routed .odb, the cells' CDL appended,
  `run_lvs.py --run_mode=deep`; decided from the .lvsdb (every circuit/net/device/pin/subcircuit pair a Match,
  top ports equal on both sides) and the log's "Netlists match" (run_lvs.py exits 0 on a mismatch).
- STA at typ and slow, no negative setup or hold slack and no max transition/capacitance/fanout violation, with
  two parasitic models, both gating:
  1. the spec's: the platform's setRC.tcl values times the corner's rc pair, estimated on the routed block's
     global routes (`estimate_parasitics -global_routing`). OpenROAD has no setRC-based estimate of detailed
     routes; on this block's short nets this estimate is 2-10x above the extraction, so it is the pessimistic one;
  2. OpenRCX's extraction of the detailed routes (the platform's rcx_patterns.rules), R and C times the same pair.
  The wire capacitance of every net at slow must be c_slow/c_typ times typ (both models), and each driver's
  fanout must count as 1 (a Liberty without fanout_load would blind the fanout check). The max capacitance
  limit STA reports is the tighter of the SDC's design limit and the cell pin's own Liberty `max_capacitance`
  (for `ng_hv_inv_1` Y, the load it drives within `default_max_transition`, below the design limit): the test
  expects exactly that.

Limit cases (marked `damage`; STA re-runs on the routed block): the clock period set 1 ps below the shortest
period the measured slow slack allows fails, 1 ps above passes; max transition 1 ps and max capacitance 0.1 fF
below the measured worst value fail, above pass; max fanout one below the measured fanout fails, equal passes;
a Liberty copy with the inverter's Y `max_capacitance` 0.1 fF below the worst driven load fails, 0.1 fF above
passes (SDC unchanged: STA reads the pin's limit).
The derates are shown to act: without them the slow slack grows by (late-1) x the data path delay.
Damage: a kit cell (`sg13g2_inv_1`) added to a copy of the routed .odb, or instantiated in the structural
netlist, fails; in a copy of the merged GDS, two Metal2 pairs in the empty die margin, one spaced exactly at the kit's Mn_b
(read from its rule deck defaults) and one 5 nm closer: the DRC flags the second (M2.b) and only it;
the block CDL with one inverter's input and output swapped is caught by the LVS.

`python block/flow.py [--run DIR] [--stages N] [--lib-dir DIR]` runs the sign-off alone (`--lib-dir` only for
development with Liberty files from elsewhere). Everything it writes stays in the run folder
(`build/run/block-flow/` for `make block-flow`, `build/run/block/` for the gate): ORFS work tree, merged GDS, DRC/LVS runs, SPEF per corner and model, STA reports.
