* edges ls_lh_cc_x1
.include "HEADER"
.include "NETLIST"
Vvddh VDDH 0 {vdd}
Vvddl VDDL 0 {vddl}
Va A 0 PWL(0 0 5e-09 0 5.05e-09 {vddl} 1.505e-08 {vddl} 1.51e-08 0)
Xdut A Y VDDH VDDL 0 ls_lh_cc_x1
Cload Y 0 1e-14
.tran 2e-12 2.51e-08 0 2e-12
.meas tran vddh find v(VDDH) at=1n
.meas tran vddl find v(VDDL) at=1n
.meas tran y_before_rise find v(Y) at=5e-09
.meas tran y_before_fall find v(Y) at=1.505e-08
.meas tran rise trig v(A) val={vddl/2} rise=1 td=5e-09 targ v(Y) val={vdd/2} rise=1 td=5e-09
.meas tran fall trig v(A) val={vddl/2} fall=1 td=1.505e-08 targ v(Y) val={vdd/2} fall=1 td=1.505e-08
.meas tran vddh_charge integ i(Vvddh) from=4.8e-09 to=2.51e-08
.meas tran vddl_charge integ i(Vvddl) from=4.8e-09 to=2.51e-08
.end
