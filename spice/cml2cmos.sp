* cml2cmos
.subckt cml2cmos vdd vss i ib q qb nbias pbias out

* input amplifier on i, ib
N1 x i tail vss nmos_lvt l=20n nfin=4 $ small input load on the divider's i and ib
N2 y ib tail vss nmos_lvt l=20n nfin=4 $ as N1
N3 tail nbias vss vss nmos_lvt l=40n nfin=8 $ twice minimum length for a flat tail current over the common mode
N4 x x vdd vdd pmos_lvt l=20n nfin=4 $ wide loads hold x high, so the pair stays saturated
N5 y x vdd vdd pmos_lvt l=20n nfin=4 $ as N4

* output inverters
N6 z y vdd vdd pmos_lvt l=20n nfin=3 $ trip point raised to centre the duty on y
N7 z y vss vss nmos_lvt l=20n nfin=1 $ minimum, with N6 it sets the trip point
N8 out z vdd vdd pmos_lvt l=20n nfin=2 $ drives tspc_div4's clock gates
N9 out z vss vss nmos_lvt l=20n nfin=2 $ as N8

* dummy amplifier on q, qb
N10 xq q tailq vss nmos_lvt l=20n nfin=4 $ as N1, the q outputs see the same load as i
N11 yq qb tailq vss nmos_lvt l=20n nfin=4 $ as N10
N12 tailq nbias vss vss nmos_lvt l=40n nfin=8 $ as N3
N13 xq xq vdd vdd pmos_lvt l=20n nfin=4 $ as N4
N14 yq xq vdd vdd pmos_lvt l=20n nfin=4 $ as N4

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
