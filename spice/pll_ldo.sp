* pll_ldo
.subckt pll_ldo vdd vss en_ldo nbias pbias vctrl vring

* error amplifier
* vring goes to the diode side, so the pass gate sees the inverting input
Nin_fb mirror vring tail vss nmos_slvt l=20n nfin=24 $ slvt keeps the tail off vss at vctrl 0.35 V
Nin_ref gate vctrl tail vss nmos_slvt l=20n nfin=24
Nload_d mirror mirror vdd vdd pmos_slvt l=20n nfin=30 $ sized so the mirror sits near the pass gate at 2 mA
Nload gate mirror vdd vdd pmos_slvt l=20n nfin=30
Ntail tail nbias sink vss nmos_lvt l=20n nfin=72
Ntail_en sink en_ldo vss vss nmos_lvt l=20n nfin=32

* pass device and decoupling
Npass vring gate vdd vdd pmos_slvt l=20n nfin=800 $ sets the headroom at ss, 0.665 V and 3 mA
Cout vring vss {150p*cscale}

* disable
Ngate_off gate en_ldo vdd vdd pmos_lvt l=20n nfin=2
Ninv_p en_b en_ldo vdd vdd pmos_lvt l=20n nfin=1
Ninv_n en_b en_ldo vss vss nmos_lvt l=20n nfin=1
Nring_off vring en_b vss vss nmos_lvt l=20n nfin=2

Cw_mirror mirror vss {cwire}
Cw_gate gate vss {cwire}
Cw_tail tail vss {cwire}
Cw_sink sink vss {cwire}
Cw_en_b en_b vss {cwire}
Cw_vring vring vss {cwire}
.ends pll_ldo
