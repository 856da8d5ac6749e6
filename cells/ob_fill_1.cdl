* ob_fill_1: one site of rails, wells and implants; no devices.
* obtrace-cell: fill
.SUBCKT ob_fill_1 VGND VNB VPB VPWR
.ENDS
