* pll_cp
.subckt pll_cp vdd vss up upb dn dnb icp0 icp1 en_cp nbias pbias vctrl

* local reference
* 22 fins rather than 20 take out the output conductance of the 21-fin steps at mid window
Nfeed nref pbias vdd vdd pmos_lvt l=20n nfin=2
Nref nref nref vss vss nmos_lvt l=20n nfin=22

* dn sources, code switches on the drains
Ndn0 ns0 nref vss vss nmos_lvt l=20n nfin=21
Ndn1 ns1 nref vss vss nmos_lvt l=20n nfin=21
Ndn2 ns2 nref vss vss nmos_lvt l=20n nfin=42
Nsel0 n_src vdd ns0 vss nmos_lvt l=20n nfin=4
Nsel1 n_src icp0 ns1 vss nmos_lvt l=20n nfin=4
Nsel2 n_src icp1 ns2 vss nmos_lvt l=20n nfin=8

* up sources, gates set by the replica loop
Nup0 p_src vbp vdd vdd pmos_lvt l=20n nfin=16
Nup1 p_src pg1 vdd vdd pmos_lvt l=20n nfin=16
Nup2 p_src pg2 vdd vdd pmos_lvt l=20n nfin=32
Npass1 vbp icp0 pg1 vss nmos_slvt l=20n nfin=1
Noff1 pg1 icp0 vdd vdd pmos_lvt l=20n nfin=1
Npass2 vbp icp1 pg2 vss nmos_slvt l=20n nfin=1
Noff2 pg2 icp1 vdd vdd pmos_lvt l=20n nfin=1

* steering
* each path to vctrl has a switch and an enable in series, so the dump paths carry a
* matching always-on device and the sources see the same drop both ways
Nsw_up p_src upb up_mid vdd pmos_slvt l=20n nfin=16
Nen_up up_mid en_n vctrl vdd pmos_slvt l=20n nfin=16
Nsw_upd p_src up up_dmid vdd pmos_slvt l=20n nfin=16
Nser_upd up_dmid vss dump vdd pmos_slvt l=20n nfin=16
Nbyp_up p_src en_cp dump vdd pmos_slvt l=20n nfin=4
Nsw_dn n_src dn dn_mid vss nmos_slvt l=20n nfin=16
Nen_dn dn_mid en_cp vctrl vss nmos_slvt l=20n nfin=16
Nsw_dnd n_src dnb dn_dmid vss nmos_slvt l=20n nfin=16
Nser_dnd dn_dmid vdd dump vss nmos_slvt l=20n nfin=16
Nbyp_dn n_src en_n dump vss nmos_slvt l=20n nfin=4
Nen_inv_p en_n en_cp vdd vdd pmos_lvt l=20n nfin=2
Nen_inv_n en_n en_cp vss vss nmos_lvt l=20n nfin=2

* replica of one step, held at vctrl by adjusting vbp
* bare 20 nm sources drift apart by about 17 % over the vctrl window, so the up gate is
* servoed until the replica node sits at vctrl. The replica switches have half the main
* fins, which gives both the same drop at code 1.
Nrep_up rp_src vbp vdd vdd pmos_lvt l=20n nfin=16
Nrep_psw rp_src vss rp_mid vdd pmos_slvt l=20n nfin=8
Nrep_pen rp_mid vss replica vdd pmos_slvt l=20n nfin=8
Nrep_nen replica vdd rn_mid vss nmos_slvt l=20n nfin=8
Nrep_nsw rn_mid vdd rn_src vss nmos_slvt l=20n nfin=8
Nrep_sel rn_src vdd rns vss nmos_lvt l=20n nfin=4
Nrep_dn rns nref vss vss nmos_lvt l=20n nfin=21

* replica amplifier
Nra_tail ra_tail nbias vss vss nmos_lvt l=20n nfin=2
Nra_inp ra_d replica ra_tail vss nmos_slvt l=20n nfin=4
Nra_inn vbp vctrl ra_tail vss nmos_slvt l=20n nfin=4
Nra_ld ra_d ra_d vdd vdd pmos_lvt l=20n nfin=8
Nra_lo vbp ra_d vdd vdd pmos_lvt l=20n nfin=8
Cbp vbp vdd {0.5p*cscale} $ dominant pole of the replica loop

* dump buffer
Nda_tail da_tail nbias vss vss nmos_lvt l=20n nfin=4
Nda_inp da_d vctrl da_tail vss nmos_slvt l=20n nfin=4
Nda_inn dump dump da_tail vss nmos_slvt l=20n nfin=4
Nda_ld da_d da_d vdd vdd pmos_lvt l=20n nfin=8
Nda_lo dump da_d vdd vdd pmos_lvt l=20n nfin=8
Cdump dump vss {0.1p*cscale}

Cw_nref nref vss {cwire}
Cw_ns0 ns0 vss {cwire}
Cw_ns1 ns1 vss {cwire}
Cw_ns2 ns2 vss {cwire}
Cw_n_src n_src vss {cwire}
Cw_p_src p_src vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_pg1 pg1 vss {cwire}
Cw_pg2 pg2 vss {cwire}
Cw_up_mid up_mid vss {cwire}
Cw_up_dmid up_dmid vss {cwire}
Cw_dn_mid dn_mid vss {cwire}
Cw_dn_dmid dn_dmid vss {cwire}
Cw_dump dump vss {cwire}
Cw_en_n en_n vss {cwire}
Cw_rp_src rp_src vss {cwire}
Cw_rp_mid rp_mid vss {cwire}
Cw_replica replica vss {cwire}
Cw_rn_mid rn_mid vss {cwire}
Cw_rn_src rn_src vss {cwire}
Cw_rns rns vss {cwire}
Cw_ra_tail ra_tail vss {cwire}
Cw_ra_d ra_d vss {cwire}
Cw_da_tail da_tail vss {cwire}
Cw_da_d da_d vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends pll_cp
