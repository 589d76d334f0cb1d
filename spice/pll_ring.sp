* pll_ring
.subckt pll_ring vdd vss vring band0 band1 band2 band3 tap

* band bit inverters
* they run from vdd through a low-pass, because ripple on the switches' gates moves the bands' load
Rband vdd vband {20k*rscale} $ the inverters draw only leakage, so it drops nothing
Cband vband vss {2p*cscale} $ 4 MHz corner with Rband
Nbit0_n nband0 band0 vss vss nmos_lvt l=20n nfin=2 $ drive only the switches' gates, which change once per search step
Nbit0_p nband0 band0 vband vband pmos_lvt l=20n nfin=2 $ as the nmos, the gate load is small
Nbit1_n nband1 band1 vss vss nmos_lvt l=20n nfin=2 $ as bit 0
Nbit1_p nband1 band1 vband vband pmos_lvt l=20n nfin=2 $ as bit 0
Nbit2_n nband2 band2 vss vss nmos_lvt l=20n nfin=2 $ as bit 0
Nbit2_p nband2 band2 vband vband pmos_lvt l=20n nfin=2 $ as bit 0
Nbit3_n nband3 band3 vss vss nmos_lvt l=20n nfin=2 $ as bit 0
Nbit3_p nband3 band3 vband vband pmos_lvt l=20n nfin=2 $ as bit 0

* ring stages
* each stage drives its node through a resistor, so part of the delay does not follow vring and the
* nodes stop short of both rails (about 0.04 to 0.37 V at vring 0.42 V)
Nstage1_n drive1 tap vss vss nmos_slvt l=40n nfin=512 $ 6.4 GHz near band 8 at 0.42 V against the band capacitors
Nstage1_p drive1 tap vring vring pmos_slvt l=40n nfin=512 $ equal to the nmos, because the splitter switches at the tap's mean
Rstage1 drive1 ring2 {175*rscale} $ takes kvco from 26-29 down to about 16 GHz/V

Nstage2_n drive2 ring2 vss vss nmos_slvt l=40n nfin=512 $ as stage 1
Nstage2_p drive2 ring2 vring vring pmos_slvt l=40n nfin=512 $ as stage 1
Rstage2 drive2 ring3 {175*rscale} $ as stage 1

Nstage3_n drive3 ring3 vss vss nmos_slvt l=40n nfin=512 $ as stage 1
Nstage3_p drive3 ring3 vring vring pmos_slvt l=40n nfin=512 $ as stage 1
Rstage3 drive3 tap {175*rscale} $ as stage 1

* capacitor bands
* a capacitor is in while its bit is low, so a higher code runs faster
Ctap_b0 tap tap_b0 {10f*cscale} $ 10 fF steps take band 0 below 5.2 GHz when fast, hot and at 0.665 V
Ntap_b0 tap_b0 nband0 vss vss nmos_lvt l=20n nfin=8 $ fins scale with the capacitor, so every band has one ron*c
Ctap_b1 tap tap_b1 {20f*cscale} $ binary steps
Ntap_b1 tap_b1 nband1 vss vss nmos_lvt l=20n nfin=16 $ fins in proportion to the capacitor
Ctap_b2 tap tap_b2 {40f*cscale} $ binary steps
Ntap_b2 tap_b2 nband2 vss vss nmos_lvt l=20n nfin=32 $ fins in proportion to the capacitor
Ctap_b3 tap tap_b3 {80f*cscale} $ binary steps
Ntap_b3 tap_b3 nband3 vss vss nmos_lvt l=20n nfin=64 $ fins in proportion to the capacitor

Cring2_b0 ring2 ring2_b0 {10f*cscale} $ as on tap
Nring2_b0 ring2_b0 nband0 vss vss nmos_lvt l=20n nfin=8 $ as on tap
Cring2_b1 ring2 ring2_b1 {20f*cscale} $ as on tap
Nring2_b1 ring2_b1 nband1 vss vss nmos_lvt l=20n nfin=16 $ as on tap
Cring2_b2 ring2 ring2_b2 {40f*cscale} $ as on tap
Nring2_b2 ring2_b2 nband2 vss vss nmos_lvt l=20n nfin=32 $ as on tap
Cring2_b3 ring2 ring2_b3 {80f*cscale} $ as on tap
Nring2_b3 ring2_b3 nband3 vss vss nmos_lvt l=20n nfin=64 $ as on tap

Cring3_b0 ring3 ring3_b0 {10f*cscale} $ as on tap
Nring3_b0 ring3_b0 nband0 vss vss nmos_lvt l=20n nfin=8 $ as on tap
Cring3_b1 ring3 ring3_b1 {20f*cscale} $ as on tap
Nring3_b1 ring3_b1 nband1 vss vss nmos_lvt l=20n nfin=16 $ as on tap
Cring3_b2 ring3 ring3_b2 {40f*cscale} $ as on tap
Nring3_b2 ring3_b2 nband2 vss vss nmos_lvt l=20n nfin=32 $ as on tap
Cring3_b3 ring3 ring3_b3 {80f*cscale} $ as on tap
Nring3_b3 ring3_b3 nband3 vss vss nmos_lvt l=20n nfin=64 $ as on tap

* splitter input dummies
Cdummy_ring2 ring2 vss {3f*cscale} $ the splitter's 3 fF coupling capacitor on tap, copied on the other nodes
Cdummy_ring3 ring3 vss {3f*cscale} $ as on ring2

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
