* pll_cp
.subckt pll_cp vdd vss up upb dn dnb icp0 icp1 en_cp nbias pbias nref vctrl

* local reference
* the reference diode is also the iptat pin, whose 10 uA at 25 C is three quarters of the reference, so
* the pump current rises with absolute temperature about as the oscillator's gain falls
* sources and mirrors in strong inversion at long length, because the threshold offset does not fall
* with length: sigma(I)/I is (gm/Id)(12 mV/sqrt(nfin)), and the long channel also flattens the currents
* over the control window
Nfeed nref pbias vdd vdd pmos_lvt l=1u nfin=33 $ a third of a pll_bias unit, 3.3 uA
Nref nref nref vss vss nmos_lvt l=4u nfin=53 $ 13.3 uA, its ratio to the sources centres the bandwidth

* dn sources, code switches on the drains
Ndn0 ns0 nref vss vss nmos_lvt l=4u nfin=54 $ 13 uA a unit, 26 uA at code 1 at tt
Ndn1 ns1 nref vss vss nmos_lvt l=4u nfin=54 $ as Ndn0
Ndn2 ns2 nref vss vss nmos_lvt l=4u nfin=108 $ two units
Nsel0 n_src vdd ns0 vss nmos_lvt l=20n nfin=4 $ matches the drop of Nsel1
Nsel1 n_src icp0 ns1 vss nmos_lvt l=20n nfin=4 $ drain switch of one unit
Nsel2 n_src icp1 ns2 vss nmos_lvt l=20n nfin=8 $ twice Nsel1 for twice the current

* up mirror
* the diode carries two units, as the up pair at code 1
Nmir vbp nref vss vss nmos_lvt l=4u nfin=108 $ two dn units into the up diode
Nupdiode vbp vbp vdd vdd pmos_lvt l=1u nfin=480 $ gm/Id near 14 at 25 uA, 1 um for headroom at ss

* up sources, gates switched between vbp and vdd by the code
Nup0 p_src vbp vdd vdd pmos_lvt l=1u nfin=240 $ one unit, half the diode
Nup1 p_src pg1 vdd vdd pmos_lvt l=1u nfin=240 $ as Nup0
Nup2 p_src pg2 vdd vdd pmos_lvt l=1u nfin=480 $ two units
Npass1 vbp icp0 pg1 vss nmos_slvt l=20n nfin=1 $ carries gate charge only
Noff1 pg1 icp0 vdd vdd pmos_lvt l=20n nfin=1 $ as Npass1
Npass2 vbp icp1 pg2 vss nmos_slvt l=20n nfin=1 $ as Npass1
Noff2 pg2 icp1 vdd vdd pmos_lvt l=20n nfin=1 $ as Npass1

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

* dump buffer
* sized for the long sources' drain charge after a start
Nda_tail da_tail nbias vss vss nmos_lvt l=20n nfin=16 $ 80 uA, three times the code 1 current
Nda_inp da_d vctrl da_tail vss nmos_slvt l=20n nfin=16 $ 4 mV offset sigma
Nda_inn dump dump da_tail vss nmos_slvt l=20n nfin=16 $ as Nda_inp
Nda_ld da_d da_d vdd vdd pmos_lvt l=20n nfin=32 $ as the tail, for 40 uA a side
Nda_lo dump da_d vdd vdd pmos_lvt l=20n nfin=32 $ as Nda_ld
Cdump dump vss {0.2p*cscale}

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
Cw_da_tail da_tail vss {cwire}
Cw_da_d da_d vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends pll_cp
