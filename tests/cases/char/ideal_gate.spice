* A switch closes on A's half swing and its on resistance is the resistor. The pull-downs' control
* is VSS - A, so that they close while A is low. The leak draws from VDDL while A is high only.
.subckt ideal_gate A Y VDDH VDDL VSS r_up=100k r_down=75k r_int=20k c_int=10f c_pin=5f r_leak=1meg
.model up sw vt={vddl/2} vh=1m ron={r_up} roff=1e15
.model down sw vt={-vddl/2} vh=1m ron={r_down} roff=1e15
.model int_up sw vt={vddl/2} vh=1m ron={r_int} roff=1e15
.model int_down sw vt={-vddl/2} vh=1m ron={r_int} roff=1e15
.model leak sw vt={vddl/2} vh=1m ron={r_leak} roff=1e15
Sup VDDH Y A VSS up
Sdown Y VSS VSS A down
Sint_up VDDL int A VSS int_up
Sint_down int VSS VSS A int_down
Cint int VSS {c_int}
Sleak VDDL VSS A VSS leak
Cpin A VSS {c_pin}
.ends ideal_gate
