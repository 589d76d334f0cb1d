* cml2cmos
.subckt cml2cmos vdd vss i ib q qb nbias pbias out

* input amplifier on i, ib
* the long tail keeps its current nearly flat as the input common mode moves, and the
* wide loads hold x high so the pair stays saturated at a high common mode
N1 x i tail vss nmos_lvt l=20n nfin=4
N2 y ib tail vss nmos_lvt l=20n nfin=4
N3 tail nbias vss vss nmos_lvt l=40n nfin=8
N4 x x vdd vdd pmos_lvt l=20n nfin=4
N5 y x vdd vdd pmos_lvt l=20n nfin=4

* output inverters
N6 z y vdd vdd pmos_lvt l=20n nfin=3 $ trip point raised to centre the duty on y
N7 z y vss vss nmos_lvt l=20n nfin=1
N8 out z vdd vdd pmos_lvt l=20n nfin=2
N9 out z vss vss nmos_lvt l=20n nfin=2

* dummy amplifier on q, qb
N10 xq q tailq vss nmos_lvt l=20n nfin=4
N11 yq qb tailq vss nmos_lvt l=20n nfin=4
N12 tailq nbias vss vss nmos_lvt l=40n nfin=8
N13 xq xq vdd vdd pmos_lvt l=20n nfin=4
N14 yq xq vdd vdd pmos_lvt l=20n nfin=4

* pbias is not used
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_tail tail vss {cwire}
Cw_z z vss {cwire}
Cw_out out vss {cwire}
Cw_xq xq vss {cwire}
Cw_yq yq vss {cwire}
Cw_tailq tailq vss {cwire}
.ends cml2cmos
