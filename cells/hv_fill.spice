* hv_fill: one site of wells, implant, oxide and rails (Architecture, section 3); no devices.
* Written by hand.
.subckt hv_fill VDDH VSS
.ends hv_fill
