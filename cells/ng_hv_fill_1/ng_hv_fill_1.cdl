* ng_hv_fill_1 -- one-site filler: wells, tap straps and ThickGateOx only, no devices.
.SUBCKT ng_hv_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS ng_hv_fill_1
