* pll_ldo
.subckt pll_ldo vdd vss en_ldo nbias pbias vctrl vring

* tail gate, switched between nbias and vss
Ntail_on nbias en_ldo ntail vss nmos_lvt l=20n nfin=2
Ntail_off ntail en_b vss vss nmos_lvt l=20n nfin=2
Ntail tail ntail vss vss nmos_lvt l=20n nfin=36 $ 18 units of iref

* error amplifier
* vring goes to the diode side, so the pass gate sees the inverting input
* the pair runs in weak inversion, which keeps the tail in saturation at vctrl 0.35 V
Nin_fb mirror vring tail vss nmos_slvt l=20n nfin=128 $ against 144, holds vring 3 to 4 mV above vctrl at 0.42 V
Nin_ref gate vctrl tail vss nmos_slvt l=20n nfin=144 $ wide pair for a small offset
Nload_d mirror mirror vdd vdd pmos_slvt l=150n nfin=328 $ fins of nload and nload_x
Nload gate mirror vdd vdd pmos_slvt l=150n nfin=300 $ long for a small mismatch share

* gain limit
* a diode on the gate adds its transconductance to the gate node's conductance, so the gain rests on
* a ratio of transconductances and less on the devices' output resistance
Nload_x gate gate vdd vdd pmos_slvt l=150n nfin=28 $ sets the amplifier gain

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
Cw_ntail ntail vss {cwire}
Cw_en_b en_b vss {cwire}
Cw_vring vring vss {cwire}
.ends pll_ldo
