* pll_ldo, behavioural
.subckt pll_ldo vdd vss en_ldo nbias pbias vctrl vring
Bcopy copy vss v = v(vctrl)*u(v(en_ldo)-0.35)
Rpole copy vring 1k
Cpole vring vss 0.8p
.ends pll_ldo
