# GAPS: figures not yet met

The one list of what is not yet met. CI prints it; nothing else may be skipped, and no release is cut while
it holds a row.

| gate | figure | limit | measured | why / plan |
|---|---|---|---|---|
| 7 (report, `char/test_report.py::test_report_figures_agree_with_independent_benches`) | the kit's input capacitance (its Liberty's larger of rise/fall) of sg13g2_nand2_1 A, B and sg13g2_nor2_1 A, B against `indep.py` on the kit's schematic netlist at the kit's first table point | 4 % | nand2 A +4.4 %, B +6.3 %; nor2 A +8.4 %, B +4.1 % (sg13g2_inv_1: +2.4 %, passes) | IHP characterised extracted layouts with a quoting convention the kit does not state: over the kit's 7x7 grid the schematic's capacitance spans about -14 % to +33 % of each kit figure, and no single grid point, row, column, mean or median matches all five kit pins within 4 % (measured). The tolerance is kept (it is what tells the kit's larger from its smaller rise/fall); the independent source for the kit column's capacitances is the lead's decision (e.g. Magic extraction of the kit's own GDS cells). Our own cells' capacitances pass at 2 %. |
