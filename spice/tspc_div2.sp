* tspc_div2
.subckt tspc_div2 vdd vss clk out

* stage 1, data is the inverted output
N1 p1 qb vdd vdd pmos_lvt l=20n nfin=2 $ series pmos pair doubled against the single nmos
N2 a clk p1 vdd pmos_lvt l=20n nfin=2 $ as N1
N3 a qb vss vss nmos_lvt l=20n nfin=1 $ minimum, node a drives one gate

* stage 2
N4 b clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge has the whole low clock phase
N5 b a n2 vss nmos_lvt l=20n nfin=2 $ series pair doubled, it evaluates within the high phase at 1.6 GHz
N6 n2 clk vss vss nmos_lvt l=20n nfin=2 $ as N5

* stage 3
N7 qb b vdd vdd pmos_lvt l=20n nfin=1 $ qb drives the feedback and the buffer only
N8 qb clk n3 vss nmos_lvt l=20n nfin=2 $ series pair doubled, as in stage 2
N9 n3 b vss vss nmos_lvt l=20n nfin=2 $ as N8

* output buffer
N10 out qb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the load is the next stage or the kit buffer on div_clk
N11 out qb vss vss nmos_lvt l=20n nfin=1 $ as N10

Cw_p1 p1 vss {cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_qb qb vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_out out vss {cwire}
.ends tspc_div2
