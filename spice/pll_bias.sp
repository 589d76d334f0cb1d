* pll_bias
.subckt pll_bias vdd vss iref en_bias nbias pbias vmid

* enable inverter
N1 enb en_bias vdd vdd pmos_lvt l=20n nfin=2
N2 enb en_bias vss vss nmos_lvt l=20n nfin=2

* reference diode
* the mirrors that set the pump current run in strong inversion at long length, because the threshold
* offset does not fall with length: sigma(I)/I is (gm/Id)(12 mV/sqrt(nfin)), 1.3% for this diode
Nref iref iref vss vss nmos_lvt l=4u nfin=40 $ gm/Id near 7 at 10 uA
Nref_off iref enb vss vss nmos_lvt l=20n nfin=2 $ takes iref and stops every mirror while disabled

* pmos unit
Ncopy pbias iref vss vss nmos_lvt l=4u nfin=80 $ two units, 20 uA
Npdiode pbias pbias vdd vdd pmos_lvt l=1u nfin=200 $ gm/Id near 14 at 20 uA, 0.85 mV sigma
Npbias_off pbias en_bias vdd vdd pmos_lvt l=20n nfin=2

* nbias for the tails and the divider bias
Nnfeed nbias pbias vdd vdd pmos_lvt l=1u nfin=100 $ one unit, 10 uA as iref
Nndiode nbias nbias vss vss nmos_lvt l=20n nfin=2 $ the unit that every tail mirrors
Nnbias_off nbias enb vss vss nmos_lvt l=20n nfin=2

* vmid from a divider onto a diode
* the band search runs the ring at vmid, so vmid sets where the lock sits on the ring's curve. The diode's
* drop falls as the devices get faster or hotter and vdd moves vmid by 0.47 of its own change, so a strong
* ring locks lower, where its gain has not yet flattened (0.444, 0.429 and 0.410 V at -40, 25 and 105 C at tt)
* the idle preset buffer leaks up to 0.65 uA into vmid when hot, so the divider is kept stiff
Nvmid_en vtop enb vdd vdd pmos_lvt l=20n nfin=256 $ well under 1% of the divider
R1 vtop vmid {12.69k*rscale} $ 21 uA at 0.7 V, about 6 kohm at vmid
R2 vmid vdio {9.74k*rscale}
Ndio vdio vdio vss vss nmos_lvt l=20n nfin=64 $ 0.22 V in weak inversion, -0.4 mV/K, 1.5 mV sigma of which 0.9 reaches vmid

* decoupling
* kept small because they set the start-up time, which comes out of the 96-cycle preset
C1 nbias vss {0.25p*cscale}
C3 vmid vss {0.1p*cscale}

Cw_enb enb vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_vtop vtop vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_vdio vdio vss {cwire}
.ends pll_bias
