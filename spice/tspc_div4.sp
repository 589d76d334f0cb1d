* tspc_div4
.subckt tspc_div4 vdd vss clk out
Xfirst vdd vss clk half tspc_div2
Xsecond vdd vss half out tspc_div2
Cw_half half vss {cwire}
.ends tspc_div4
