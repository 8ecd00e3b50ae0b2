* Y rises to VDDH once A passes vt + vh and falls once A drops below vt - vh; the switch keeps its
* state between those, in a DC sweep too.
.subckt ideal_latch A Y VDDH VDDL VSS vt=0.5 vh=0.1
.model latch sw vt={vt} vh={vh} ron=1k roff=1e15
Sup VDDH Y A VSS latch
Rdown Y VSS 1meg
.ends ideal_latch
