* pll_decap
.subckt pll_decap vdd vss

* supply decoupling bank
Rbank vdd bank {0.6*rscale} $ channel and strap resistance, near sqrt(L/C) = 0.63 ohm to damp the resonance
Cbank bank vss {250p*cscale} $ 0.67 pC a cycle to 2.7 mV, package resonance at 1.0 GHz

Cw_bank bank vss {cwire}
.ends pll_decap
