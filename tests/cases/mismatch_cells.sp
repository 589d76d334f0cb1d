* cells for the mismatch tests
.subckt leaf vdd vss a y
Nn y a vss vss nmos_lvt l=20n nfin=1
Np y a vdd vdd pmos_lvt l=20n
+ nfin=4 $ continued line with a comment
Cw y vss {cwire}
.ends leaf

.subckt pair vdd vss a y
Nkeep a a vss vss nmos_lvt l=20n nfin=2
X1 vdd vss a mid leaf
X2 vdd vss mid y leaf
.ends pair

.subckt quad vdd vss a y
Xfirst vdd vss a mid pair
Xsecond vdd vss mid y pair
.ends quad

.subckt plain vdd vss a y
Nn y a vss vss nmos_lvt l=20n nfin=3
.ends plain
