* HI hangs on VDDH through r_hi and LO on VSS through r_lo; with nothing on either, r_leak carries the
* only current. r_sag pulls HI toward VSS, off by default.
.subckt ideal_tie HI LO VDDH VSS r_hi=1k r_lo=1k r_sag=1e15 r_leak=1meg
Rhi VDDH HI {r_hi}
Rlo LO VSS {r_lo}
Rsag HI VSS {r_sag}
Rleak VDDH VSS {r_leak}
.ends ideal_tie
