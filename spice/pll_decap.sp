* pll_decap
.subckt pll_decap vdd vss

* supply decoupling bank
* 250 pF holds the 0.67 pC that the core draws above its mean in one reference cycle to 2.7 mV, and puts the
* resonance with the package's 100 pH at 1.0 GHz (0.92 to 1.13 GHz over the passive spread), between the
* second and third reference harmonics. As MOS decap it takes about 0.015 mm2 at 16.7 fF/um2, the density of
* the kit's DECAPx10 cell at tt (5.36 fF in 1.188 x 0.27 um).
Rbank vdd bank {0.6*rscale} $ channel and strap resistance, near sqrt(L/C) = 0.63 ohm to damp the resonance
Cbank bank vss {250p*cscale}

Cw_bank bank vss {cwire}
.ends pll_decap
