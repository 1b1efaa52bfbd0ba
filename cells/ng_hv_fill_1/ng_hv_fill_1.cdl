* ng_hv_fill_1 -- one-site filler: wells, tap straps and ThickGateOx only, no devices.
.SUBCKT ng_hv_fill_1 VDD VSS
.ENDS ng_hv_fill_1
