* hv_tap: the VSS substrate tie and the VDDH NWell tie of a row (Architecture, section 3); no devices.
* Written by hand. tapcell places it at the distance that LU.a and LU.b allow.
.subckt hv_tap VDDH VSS
.ends hv_tap
