* The pull-down's control is VSS - A, so that it closes while A is below VDDH/2.
.subckt ideal_down_shifter A Y VDDH VDDL VSS r1=30k r2=12k
.model pull_up sw vt={vdd/2} vh=1m ron={r1} roff=1e15
.model pull_down sw vt={-vdd/2} vh=1m ron={r2} roff=1e15
Sup VDDL Y A VSS pull_up
Sdown Y VSS VSS A pull_down
.ends ideal_down_shifter
