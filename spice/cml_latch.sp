* cml_latch
.subckt cml_latch vdd vss d db clkn clkp q qb
N1 tail clkn vss vss nmos_lvt l=20n nfin=6 $ tail current at vb_n near 0.33 V, which the 3-fin loads carry
N2a qb d tail vss nmos_lvt l=20n nfin=4 $ smaller than the tail, so the previous latch's outputs carry little gate load
N2b q db tail vss nmos_lvt l=20n nfin=4 $ as N2a

* clocked loads
* two fins cannot carry the tail current at weak trim, and the loop then
* locks with alternate latches at opposite rails
N3a q clkp vdd vdd pmos_lvt l=20n nfin=3 $ three fins carry the tail current at weak trim
N3b qb clkp vdd vdd pmos_lvt l=20n nfin=3 $ as N3a

* hold storage
* the bare outputs lose their state within one hold phase at 6.4 GHz, because
* the input pair shares their charge with the tail node, so they carry added storage
Chold_q q vss {2f*cscale} $ 2 fF slows the charge loss within a hold phase
Chold_qb qb vss {2f*cscale} $ as on q

Cw_tail tail vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
.ends cml_latch
