* pll_filter, behavioural preset
.subckt pll_filter vdd vss vctrl vmid preset nbias pbias
R1 vctrl vc1 {3.3k*rscale}
C1 vc1 vss {26p*cscale}
C2 vctrl vss {0.54p*cscale}
Bpreset vc1 vss i = (v(vc1)-v(vmid))/500*u(v(preset)-0.35)
.ends pll_filter
