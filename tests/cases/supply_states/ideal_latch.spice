* m holds Y. A high sets it; A low with VDDL up clears it; with VDDL off it keeps its level, held by
* the positive feedback of Bhold against Rhold. r_y0 draws from VDDH while Y is low and r_y1 while it
* is high. c_y1 charges from VDDH through r_flip when the latch sets and c_y0 when it clears; a bleed
* empties each while its switch is open, since a capacitor alone leaves its node floating at DC.
.subckt ideal_latch A Y VDDH VDDL VSS r_y0=1e15 r_y1=1e15 c_y0=1f c_y1=1f r_flip=1meg
.model set sw vt={vddl/2} vh=1m ron=1k roff=1e16
.model clear sw vt={vddl/2} vh=1m ron=1k roff=1e16
.model y_high sw vt={vdd/2} vh=1m ron={r_y1} roff=1e16
.model y_low sw vt={-vdd/2} vh=1m ron={r_y0} roff=1e16
.model up sw vt={vdd/2} vh=1m ron={r_flip} roff=1e16
.model down sw vt={-vdd/2} vh=1m ron={r_flip} roff=1e16
Vtop top VSS {vdd}
Vmid mid VSS {vdd/2}
Sset m top A VSS set
Sclear m VSS VDDL A clear
Rhold m mid 1meg
Bhold VSS m I={vdd/2/1meg}*tanh((v(m,VSS)-vdd/2)/0.05)
Cm m VSS 10f
Sy1 VDDH VSS m VSS y_high
Sy0 VDDH VSS VSS m y_low
Sup VDDH up m VSS up
Cup up VSS {c_y1}
Rbleed_up up VSS 1e13
Sdown VDDH down VSS m down
Cdown down VSS {c_y0}
Rbleed_down down VSS 1e13
Ey Y VSS m VSS 1
.ends ideal_latch
