* pll_bias, behavioural
.subckt pll_bias vdd vss iref en_bias nbias pbias vmid
Rsink iref vss 34k
Bnbias nbias vss v = 0.337*u(v(en_bias)-v(vdd)/2)
Bpbias pbias vss v = v(vdd) - 0.362*u(v(en_bias)-v(vdd)/2)
Bvmid vmid vss v = 0.425*u(v(en_bias)-v(vdd)/2)
.ends pll_bias
