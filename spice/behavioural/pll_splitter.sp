* pll_splitter, behavioural
.subckt pll_splitter vdd vss tap clk clkb
Rmean tap mean 10k
Cmean mean vss 0.2p
Bclk clk vss v = v(vdd)*0.5*(1 + tanh((v(tap)-v(mean))/0.01))
Bclkb clkb vss v = v(vdd)*0.5*(1 - tanh((v(tap)-v(mean))/0.01))
.ends pll_splitter
