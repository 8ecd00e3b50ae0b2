.subckt sg13g2_LevelUp vdd iovdd vss i o
Rvdd vdd 0 1k
Riovdd iovdd 0 2k
Rvss vss 0 3k
Ri i 0 5k
Ro o 0 7k
.ends sg13g2_LevelUp

.subckt sg13g2_SecondaryProtection iovdd iovss pad core
Rsubstrate sub! 0 11k
.ends sg13g2_SecondaryProtection

.subckt sg13g2_LevelDown vdd vss iovdd iovss pad core
Rvdd vdd 0 1k
Rvss vss 0 3k
Riovdd iovdd 0 2k
Riovss iovss 0 4k
Rpad pad 0 5k
Rcore core 0 7k
Xsecondprot iovdd iovss pad core sg13g2_SecondaryProtection
.ends sg13g2_LevelDown
