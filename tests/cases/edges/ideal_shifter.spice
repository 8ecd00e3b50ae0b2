* The pull-down's control is VSS - A, so that it closes while A is below VDDL/2.
.subckt ideal_shifter A Y VDDH VDDL VSS r1=20k r2=45k
.model pull_up sw vt={vddl/2} vh=1m ron={r1} roff=1e15
.model pull_down sw vt={-vddl/2} vh=1m ron={r2} roff=1e15
Sup VDDH Y A VSS pull_up
Sdown Y VSS VSS A pull_down
.ends ideal_shifter
