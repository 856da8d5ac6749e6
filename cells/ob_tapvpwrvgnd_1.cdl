* ob_tapvpwrvgnd_1: n-tap to VPWR, p-tap to VGND; no devices.
* obtrace-cell: tap
.SUBCKT ob_tapvpwrvgnd_1 VGND VPWR
.ENDS
