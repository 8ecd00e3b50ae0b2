* Y follows A at VDDH's swing and charges slow with a time constant of 1 us
.subckt unsettled A Y VDDH VDDL VSS
Ey Y VSS A VSS {vdd/vddl}
Rslow Y slow 1meg
Cslow slow VSS 1p
.ends unsettled
