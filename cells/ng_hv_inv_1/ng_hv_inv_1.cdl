* ng_hv_inv_1 -- thick-oxide (3.3 V) inverter, drive x1 (nearest kit cell: sg13g2_inv_1).
* Written by hand from the schematic; never derived from the layout (LVS compares the two).
* L = 0.45 um for both devices, as the kit's own 3.3 V logic draws them (sg13g2_LevelUp/LevelDown in
* libs.ref/sg13g2_io/cdl); see template/README.md.
.SUBCKT ng_hv_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MP1 Y A VDD VDD sg13_hv_pmos W=1.20u L=0.45u
.ENDS ng_hv_inv_1
