* div_bias
.subckt div_bias vdd vss en_bias nbias pbias trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vb_n vb_p
* enable gates the mirror line
Npass nbias en_bias mirror vss nmos_lvt l=20n nfin=2
Noff mirror en_off vss vss nmos_lvt l=20n nfin=2
Ninv_n en_off en_bias vss vss nmos_lvt l=20n nfin=1
Ninv_p en_off en_bias vdd vdd pmos_lvt l=20n nfin=1

* load dac, 30 uA plus 5 uA per code into the pmos diode
Np_base vb_p mirror vss vss nmos_lvt l=20n nfin=6
Np0 p0 mirror vss vss nmos_lvt l=20n nfin=1
Np1 p1 mirror vss vss nmos_lvt l=20n nfin=2
Np2 p2 mirror vss vss nmos_lvt l=20n nfin=4
Np3 p3 mirror vss vss nmos_lvt l=20n nfin=8
Nsp0 vb_p trim_p0 p0 vss nmos_lvt l=20n nfin=1
Nsp1 vb_p trim_p1 p1 vss nmos_lvt l=20n nfin=2
Nsp2 vb_p trim_p2 p2 vss nmos_lvt l=20n nfin=4
Nsp3 vb_p trim_p3 p3 vss nmos_lvt l=20n nfin=8
Np_diode vb_p vb_p vdd vdd pmos_lvt l=20n nfin=8

* tail dac, same steps, copied at one quarter into the nmos diode
Nn_base pdiode mirror vss vss nmos_lvt l=20n nfin=8
Nn0 n0 mirror vss vss nmos_lvt l=20n nfin=1
Nn1 n1 mirror vss vss nmos_lvt l=20n nfin=2
Nn2 n2 mirror vss vss nmos_lvt l=20n nfin=4
Nn3 n3 mirror vss vss nmos_lvt l=20n nfin=8
Nsn0 pdiode trim_n0 n0 vss nmos_lvt l=20n nfin=1
Nsn1 pdiode trim_n1 n1 vss nmos_lvt l=20n nfin=2
Nsn2 pdiode trim_n2 n2 vss nmos_lvt l=20n nfin=4
Nsn3 pdiode trim_n3 n3 vss nmos_lvt l=20n nfin=8
Nn_diode_p pdiode pdiode vdd vdd pmos_lvt l=20n nfin=8
Nn_copy vb_n pdiode vdd vdd pmos_lvt l=20n nfin=2
Nn_diode vb_n vb_n vss vss nmos_lvt l=20n nfin=4

* pbias is not used
Cw_mirror mirror vss {cwire}
Cw_en_off en_off vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_pdiode pdiode vss {cwire}
Cw_vb_n vb_n vss {cwire}
Cw_vb_p vb_p vss {cwire}
.ends div_bias
