* ng_hv_inv_1 -- thick-oxide (3.3 V) inverter, drive x1.
* Written by hand from the schematic; never derived from the layout (LVS compares the two).
* L is above the kit minimum (0.45/0.40 um) because the process quotes 3.3 V operation
* for L >= 0.60 um (nmos) and L >= 0.50 um (pmos).
.SUBCKT ng_hv_inv_1 A Y VDD VSS
MN1 Y A VSS VSS sg13_hv_nmos W=0.60u L=0.60u
MP1 Y A VDD VDD sg13_hv_pmos W=1.20u L=0.50u
.ENDS ng_hv_inv_1
