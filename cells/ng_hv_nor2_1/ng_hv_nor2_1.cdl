* ng_hv_nor2_1 -- thick-oxide (3.3 V) 2-input NOR, drive x1 (nearest kit cell: sg13g2_nor2_1).
* Written by hand from the schematic; never derived from the layout (LVS compares the two).
* As in sg13g2_nor2_1, A drives the series PMOS next to VDD and B the one next to Y. The series PMOS keep the
* inverter's 1.20 um: the gate contact below a wider PMOS has no track row left above the inner N+ strap.
.SUBCKT ng_hv_nor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MN2 Y B VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MP1 p1 A VDD VDD sg13_hv_pmos W=1.20u L=0.45u
MP2 Y B p1 VDD sg13_hv_pmos W=1.20u L=0.45u
.ENDS ng_hv_nor2_1
