* pll_core
.subckt pll_core vdd vss iref iptat ref_in band0 band1 band2 band3 trim_n0 trim_n1 trim_n2 trim_n3
+ trim_p0 trim_p1 trim_p2 trim_p3 icp0 icp1 en_bias en_ldo en_cp preset clk_out clkb_out div_clk phase_bad vctrl

* reference and phase detection
Xrefbuf vss vdd ref_in ref BUFx2_ASAP7_75t_R $ x2 drives the PFD's seven fins on ref
Cw_ref ref vss {cwire}
Xpfd vdd vss ref div_clk up upb dn dnb phase_bad pll_pfd
Xcp vdd vss up upb dn dnb icp0 icp1 en_cp nbias pbias iptat vctrl pll_cp
Xfilter vdd vss vctrl vmid preset nbias pbias pll_filter

* supply decoupling
Xdecap vdd vss pll_decap

* bias
Xbias vdd vss iref en_bias nbias pbias vmid pll_bias
Xdivbias vdd vss en_bias nbias pbias trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vb_n vb_p div_bias

* oscillator
Xldo vdd vss en_ldo nbias pbias vctrl vring pll_ldo
Xring vdd vss vring band0 band1 band2 band3 tap pll_ring
Xsplitter vdd vss tap clk_out clkb_out pll_splitter

* feedback divider
Xdiv vdd vss clk_out clkb_out vb_n vb_p i ib q qb cml_div4
Xconvert vdd vss i ib q qb nbias pbias div4 cml2cmos
Xtspc vdd vss div4 div_tspc tspc_div4

* the feedback clock reaches the PFD through the same kit buffer as the reference, so both flops see
* like edges. A slow feedback edge would otherwise appear as a static phase offset.
Xdivbuf vss vdd div_tspc div_clk BUFx2_ASAP7_75t_R $ as the reference buffer
Cw_div_clk div_clk vss {cwire}
.ends pll_core
