* ng_hv_nand2_1 -- thick-oxide (3.3 V) 2-input NAND, drive x1 (nearest kit cell: sg13g2_nand2_1).
* Written by hand from the schematic; never derived from the layout (LVS compares the two).
* As in sg13g2_nand2_1, A drives the series NMOS next to Y and B the one next to VSS. The series NMOS are
* wider than the inverter's (0.80 vs 0.60 um); 0.80 is the most that leaves Cnt.e and M1.b room for
* the gate contacts above the stack
.SUBCKT ng_hv_nand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A n1 VSS sg13_hv_nmos W=0.80u L=0.45u
MN2 n1 B VSS VSS sg13_hv_nmos W=0.80u L=0.45u
MP1 Y A VDD VDD sg13_hv_pmos W=1.20u L=0.45u
MP2 Y B VDD VDD sg13_hv_pmos W=1.20u L=0.45u
.ENDS ng_hv_nand2_1
