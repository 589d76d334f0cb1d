* div_bias
.subckt div_bias vdd vss en_bias nbias pbias trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vb_n vb_p
* enable gates the mirror line
Npass nbias en_bias mirror vss nmos_lvt l=20n nfin=2 $ switch in the gate line, no dc current
Noff mirror en_off vss vss nmos_lvt l=20n nfin=2 $ holds the mirror gates off while disabled
Ninv_n en_off en_bias vss vss nmos_lvt l=20n nfin=1 $ minimum, en_off drives one gate
Ninv_p en_off en_bias vdd vdd pmos_lvt l=20n nfin=1 $ as Ninv_n

* load dac, 30 uA plus 5 uA per code into the pmos diode
Np_base vb_p mirror vss vss nmos_lvt l=20n nfin=6 $ 30 uA at 5 uA a fin, cut from 40 uA to keep code 8 in the vb_p window at ss
Np0 p0 mirror vss vss nmos_lvt l=20n nfin=1 $ 5 uA step
Np1 p1 mirror vss vss nmos_lvt l=20n nfin=2 $ 10 uA step
Np2 p2 mirror vss vss nmos_lvt l=20n nfin=4 $ 20 uA step
Np3 p3 mirror vss vss nmos_lvt l=20n nfin=8 $ 40 uA step
Nsp0 vb_p trim_p0 p0 vss nmos_lvt l=20n nfin=1 $ switch as wide as its step
Nsp1 vb_p trim_p1 p1 vss nmos_lvt l=20n nfin=2 $ as Nsp0
Nsp2 vb_p trim_p2 p2 vss nmos_lvt l=20n nfin=4 $ as Nsp0
Nsp3 vb_p trim_p3 p3 vss nmos_lvt l=20n nfin=8 $ as Nsp0
Np_diode vb_p vb_p vdd vdd pmos_lvt l=20n nfin=8 $ carries 30 to 105 uA and sets vb_p for the latch loads

* tail dac, same steps, copied at one quarter into the nmos diode
Nn_base pdiode mirror vss vss nmos_lvt l=20n nfin=8 $ 40 uA base of the tail dac
Nn0 n0 mirror vss vss nmos_lvt l=20n nfin=1 $ as Np0
Nn1 n1 mirror vss vss nmos_lvt l=20n nfin=2 $ as Np1
Nn2 n2 mirror vss vss nmos_lvt l=20n nfin=4 $ as Np2
Nn3 n3 mirror vss vss nmos_lvt l=20n nfin=8 $ as Np3
Nsn0 pdiode trim_n0 n0 vss nmos_lvt l=20n nfin=1 $ as Nsp0
Nsn1 pdiode trim_n1 n1 vss nmos_lvt l=20n nfin=2 $ as Nsp0
Nsn2 pdiode trim_n2 n2 vss nmos_lvt l=20n nfin=4 $ as Nsp0
Nsn3 pdiode trim_n3 n3 vss nmos_lvt l=20n nfin=8 $ as Nsp0
Nn_diode_p pdiode pdiode vdd vdd pmos_lvt l=20n nfin=8 $ carries 40 to 115 uA, as Np_diode
Nn_copy vb_n pdiode vdd vdd pmos_lvt l=20n nfin=2 $ a quarter of the diode, 10 to 29 uA into vb_n
Nn_diode vb_n vb_n vss vss nmos_lvt l=20n nfin=4 $ sets vb_n near 0.33 V for the latch tails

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
