# spec/ — gate 10 (`spec`)

`test_spec.py` compares what the project uses with the sign-off spec `../shared/spec/neguard.yaml` (read through
`common/spec.py`, which falls back to the committed fixture `tests/fixtures/shared/spec/neguard.yaml`):

| compared | file (read as text by `compare.py`, no generator code) | spec keys |
|---|---|---|
| clock period, uncertainty, input/output delay, input transition, output load | the block SDC as `make block-sdc` writes it | `blocks.shift_register.sdc` |
| max transition / capacitance / fanout of the block | same SDC | `blocks.limits` |
| derates, early and late, on cell and net delays, data and clock (8 values) | same SDC | `derates` |
| `default_max_transition/capacitance/fanout`, `nom_voltage`, `nom_temperature` | header of `views/lib/*.lib` (typ, slow) | `liberty.default_max_*`, `corners.<c>` |
| every layer, via and wire R and C of each corner (typ, slow, fast) | `setRC_<corner>.tcl` as `make block-rc` writes it, against the platform's `setRC.tcl` | `corners.<c>.rc` -> `rc_corners` |
| the P&R run reads the typ RC file and typ Liberty | `block/orfs/config.mk` | `corners.typ` |

Numbers are compared as exact decimals (`3` equals `3.0`; `0.0098276240` must be `8.54576E-03 x 1.15`).
The fixture must be byte-identical to `../shared/spec/neguard.yaml` whenever that exists.

Limit cases (marked `damage`): every compared number of each file, changed by one unit in the last digit of its
mantissa on a copy, must be reported. Run: `make spec` (about a second; needs `FLOW_HOME` for the platform's
setRC.tcl, not the kit).
