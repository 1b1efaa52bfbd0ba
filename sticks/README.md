# sticks: the symbolic description of a cell

A cell is written as sticks on the 0.42 um track grid (`cells/<cell>/<cell>.sticks`), inside the row template
(`template/neguard_hv.tmpl`). Both files are lines of `keyword [name ...] key=value ...`; `#` starts a comment;
lengths are um. Every error names `file:line` and what is wrong (`[ERROR STK-00NN]`).

Cell statements:

| statement | meaning |
|---|---|
| `cell NAME template=LIB sites=N` | first line; width N x 0.48 um |
| `pin NET layer=rail\|Metal1..Metal5` | a pin; `rail` pins are the template's VDD/VSS rails |
| `device NAME nmosHV\|pmosHV w= l= ng= d= g= s= col= align=d\|s gate_col=` | a device of the kit's SG13_dev PCells: total W, L, fingers, the net on each terminal, the track column of its first drain (align=d) or source (align=s) column, and the column of its gate contact |
| `loop ptap\|ntap net= around=DEV[,DEV] width=` | a declared closed tap loop around devices (geometry from the template) |
| `route order=NET,... top=MetalN` | the order the maze router takes the nets, and its top layer |

The reader enforces what the kit's PCells do not: W/ng >= 0.30 um, L >= 0.45 um (nmosHV) / 0.40 um (pmosHV), and
that every device lies in a declared loop of its kind. Template statements: `library`, `site`, `rail`, `strap`,
`edge_strap`, `strap_metal`, `strap_cont` (see template/README.md).

Tests: `test/test_sticks.cpp` (ctest `sticks`): good input, and each kind of bad input with its file:line.
