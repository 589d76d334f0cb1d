* cml_div4
.subckt cml_div4 vdd vss clk clkb vb_n vb_p i ib q qb
* i from latch 1 and q from latch 3, one input period apart (quadrature)
X1 vdd vss mid4b mid4 tail_clk load_clkb i ib cml_latch
X2 vdd vss i ib tail_clkb load_clk mid2 mid2b cml_latch
X3 vdd vss mid2 mid2b tail_clk load_clkb q qb cml_latch
X4 vdd vss q qb tail_clkb load_clk mid4 mid4b cml_latch

* clock coupling, inverse phase on the load gates
Cn_clk clk tail_clk {2f*cscale} $ 2 fF, 1 fF coupling left the loads on in hold
Cn_clkb clkb tail_clkb {2f*cscale} $ as Cn_clk
Cp_clk clk load_clk {2f*cscale} $ as Cn_clk
Cp_clkb clkb load_clkb {2f*cscale} $ as Cn_clk

* bias feed, high-pass corner far below the lowest clock
Rn_clk tail_clk vb_n {200k*rscale} $ no dc current, so it can be large for a low corner
Rn_clkb tail_clkb vb_n {200k*rscale} $ as Rn_clk
Rp_clk load_clk vb_p {200k*rscale} $ as Rn_clk
Rp_clkb load_clkb vb_p {200k*rscale} $ as Rn_clk

* the all-equal power-up state is an equilibrium of the symmetric loop, so one output
* carries extra load, and the common-mode clock kicks tip the loop out of it
Cstart mid4b vss {0.2f*cscale} $ small against the 2 fF hold capacitors, enough to tip the start

* cdivclk is added wiring on the coupled nets for the coupling study, 0 in the product
Cw_tail_clk tail_clk vss {cwire+cdivclk}
Cw_tail_clkb tail_clkb vss {cwire+cdivclk}
Cw_load_clk load_clk vss {cwire+cdivclk}
Cw_load_clkb load_clkb vss {cwire+cdivclk}
Cw_mid2 mid2 vss {cwire}
Cw_mid2b mid2b vss {cwire}
Cw_mid4 mid4 vss {cwire}
Cw_mid4b mid4b vss {cwire}
Cw_i i vss {cwire}
Cw_ib ib vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
.ends cml_div4
