* pll_splitter
.subckt pll_splitter vdd vss tap clk clkb

* ac coupling and self-bias
* the feedback resistor holds in at the first stage's own trip point, so the
* stage switches at the tap's mean for any vring and vdd
Ccouple tap in {3f*cscale} $ large against the first stage's gate, small against the tap's load
Rbias mid in {1Meg*rscale} $ first-stage gain puts the corner near 0.5 GHz, settles in about 8 ns
Nin_n mid in vss vss nmos_slvt l=20n nfin=10 $ gain of about 13 on the tap's swing
Nin_p mid in vdd vdd pmos_slvt l=20n nfin=11 $ one extra fin evens the rise and fall delays

* buffer
Nbuf_n split mid vss vss nmos_slvt l=20n nfin=24 $ drives the pass gate and the inverter
Nbuf_p split mid vdd vdd pmos_slvt l=20n nfin=24 $ as the nmos

* matched split
Npass_n pass vdd split vss nmos_slvt l=20n nfin=14 $ sized to the inverter delay, not its strength
Npass_p pass vss split vdd pmos_slvt l=20n nfin=14 $ as the nmos
Ninv_n invert split vss vss nmos_slvt l=20n nfin=24 $ drives one output driver, as the buffer
Ninv_p invert split vdd vdd pmos_slvt l=20n nfin=24 $ as the nmos

* output drivers
Ndrv_clk_n clk pass vss vss nmos_slvt l=20n nfin=80 $ clk_out's kit inverter, cml_div4's clocks and wiring, about 31 fF
Ndrv_clk_p clk pass vdd vdd pmos_slvt l=20n nfin=88 $ one pmos fin in ten more for equal rise and fall
Ndrv_clkb_n clkb invert vss vss nmos_slvt l=20n nfin=80 $ as on clk
Ndrv_clkb_p clkb invert vdd vdd pmos_slvt l=20n nfin=88 $ as on clk

Cw_in in vss {cwire}
Cw_mid mid vss {cwire}
Cw_split split vss {cwire}
Cw_pass pass vss {cwire}
Cw_invert invert vss {cwire}
Cw_clk clk vss {cwire}
Cw_clkb clkb vss {cwire}
.ends pll_splitter
