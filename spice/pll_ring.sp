* pll_ring
.subckt pll_ring vdd vss vring band0 band1 band2 band3 tap

* band bit inverters
* they run from vdd through a 4 MHz low-pass. the switches' gate drive sets their on-resistance, which
* sets the bands' share of the load at 6.4 GHz, so supply ripple on the gates moved the output by 3.3 ps
* peak-to-peak for 5 mVpp at 100 MHz at ss. the inverters draw only leakage, so the resistor drops nothing.
Rband vdd vband {20k*rscale}
Cband vband vss {2p*cscale}
Nbit0_n nband0 band0 vss vss nmos_lvt l=20n nfin=2
Nbit0_p nband0 band0 vband vband pmos_lvt l=20n nfin=2
Nbit1_n nband1 band1 vss vss nmos_lvt l=20n nfin=2
Nbit1_p nband1 band1 vband vband pmos_lvt l=20n nfin=2
Nbit2_n nband2 band2 vss vss nmos_lvt l=20n nfin=2
Nbit2_p nband2 band2 vband vband pmos_lvt l=20n nfin=2
Nbit3_n nband3 band3 vss vss nmos_lvt l=20n nfin=2
Nbit3_p nband3 band3 vband vband pmos_lvt l=20n nfin=2

* ring stages
* each stage drives its node through a resistor so that part of the delay does not follow vring.
* a bare ring this close to threshold has a kvco well above 20 GHz/V. note that the nodes then
* stop short of both rails (about 0.04 to 0.37 V at vring 0.42 V).
Nstage1_n drive1 tap vss vss nmos_slvt l=40n nfin=512
Nstage1_p drive1 tap vring vring pmos_slvt l=40n nfin=512
Rstage1 drive1 ring2 {175*rscale}

Nstage2_n drive2 ring2 vss vss nmos_slvt l=40n nfin=512
Nstage2_p drive2 ring2 vring vring pmos_slvt l=40n nfin=512
Rstage2 drive2 ring3 {175*rscale}

Nstage3_n drive3 ring3 vss vss nmos_slvt l=40n nfin=512
Nstage3_p drive3 ring3 vring vring pmos_slvt l=40n nfin=512
Rstage3 drive3 tap {175*rscale}

* capacitor bands
* a capacitor is in while its bit is low, so a higher code runs faster. 10 fF steps take band 0 below
* 5.2 GHz with fast devices at 105 C and 0.665 V, where the ring runs fastest at low vctrl
Ctap_b0 tap tap_b0 {10f*cscale}
Ntap_b0 tap_b0 nband0 vss vss nmos_lvt l=20n nfin=8
Ctap_b1 tap tap_b1 {20f*cscale}
Ntap_b1 tap_b1 nband1 vss vss nmos_lvt l=20n nfin=16
Ctap_b2 tap tap_b2 {40f*cscale}
Ntap_b2 tap_b2 nband2 vss vss nmos_lvt l=20n nfin=32
Ctap_b3 tap tap_b3 {80f*cscale}
Ntap_b3 tap_b3 nband3 vss vss nmos_lvt l=20n nfin=64

Cring2_b0 ring2 ring2_b0 {10f*cscale}
Nring2_b0 ring2_b0 nband0 vss vss nmos_lvt l=20n nfin=8
Cring2_b1 ring2 ring2_b1 {20f*cscale}
Nring2_b1 ring2_b1 nband1 vss vss nmos_lvt l=20n nfin=16
Cring2_b2 ring2 ring2_b2 {40f*cscale}
Nring2_b2 ring2_b2 nband2 vss vss nmos_lvt l=20n nfin=32
Cring2_b3 ring2 ring2_b3 {80f*cscale}
Nring2_b3 ring2_b3 nband3 vss vss nmos_lvt l=20n nfin=64

Cring3_b0 ring3 ring3_b0 {10f*cscale}
Nring3_b0 ring3_b0 nband0 vss vss nmos_lvt l=20n nfin=8
Cring3_b1 ring3 ring3_b1 {20f*cscale}
Nring3_b1 ring3_b1 nband1 vss vss nmos_lvt l=20n nfin=16
Cring3_b2 ring3 ring3_b2 {40f*cscale}
Nring3_b2 ring3_b2 nband2 vss vss nmos_lvt l=20n nfin=32
Cring3_b3 ring3 ring3_b3 {80f*cscale}
Nring3_b3 ring3_b3 nband3 vss vss nmos_lvt l=20n nfin=64

* splitter input dummies
Cdummy_ring2 ring2 vss {3f*cscale}
Cdummy_ring3 ring3 vss {3f*cscale}

Cw_vband vband vss {cwire}
Cw_nband0 nband0 vss {cwire}
Cw_nband1 nband1 vss {cwire}
Cw_nband2 nband2 vss {cwire}
Cw_nband3 nband3 vss {cwire}
Cw_drive1 drive1 vss {cwire}
Cw_drive2 drive2 vss {cwire}
Cw_drive3 drive3 vss {cwire}
Cw_tap tap vss {cwire}
Cw_ring2 ring2 vss {cwire}
Cw_ring3 ring3 vss {cwire}
Cw_tap_b0 tap_b0 vss {cwire}
Cw_tap_b1 tap_b1 vss {cwire}
Cw_tap_b2 tap_b2 vss {cwire}
Cw_tap_b3 tap_b3 vss {cwire}
Cw_ring2_b0 ring2_b0 vss {cwire}
Cw_ring2_b1 ring2_b1 vss {cwire}
Cw_ring2_b2 ring2_b2 vss {cwire}
Cw_ring2_b3 ring2_b3 vss {cwire}
Cw_ring3_b0 ring3_b0 vss {cwire}
Cw_ring3_b1 ring3_b1 vss {cwire}
Cw_ring3_b2 ring3_b2 vss {cwire}
Cw_ring3_b3 ring3_b3 vss {cwire}
.ends pll_ring
