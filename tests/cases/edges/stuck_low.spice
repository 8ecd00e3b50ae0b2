.subckt stuck_low A Y VDDH VDDL VSS
Ry Y VSS 1k
.ends stuck_low
