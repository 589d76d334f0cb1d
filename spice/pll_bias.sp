* pll_bias
.subckt pll_bias vdd vss iref en_bias nbias pbias vmid

* enable inverter
N1 enb en_bias vdd vdd pmos_lvt l=20n nfin=2
N2 enb en_bias vss vss nmos_lvt l=20n nfin=2

* reference into the nmos unit
N3 iref en_bias nbias vss nmos_lvt l=20n nfin=4
N4 nbias nbias vss vss nmos_lvt l=20n nfin=2
N5 iref enb vss vss nmos_lvt l=20n nfin=2 $ takes iref while disabled so the pin does not float up
N6 nbias enb vss vss nmos_lvt l=20n nfin=2

* mirror into the pmos unit
N7 pbias nbias vss vss nmos_lvt l=20n nfin=2
N8 pbias pbias vdd vdd pmos_lvt l=20n nfin=2
N9 pbias en_bias vdd vdd pmos_lvt l=20n nfin=2

* vmid
N10 vmid pbias vdd vdd pmos_lvt l=20n nfin=4 $ two units, 19 uA at tt
R1 vmid vss {22.4k*rscale} $ trimmed for the mirror's loss at 0.27 V drain-source

* decoupling
* kept small because they set the start-up time, which comes out of the 96-cycle preset
C1 nbias vss {0.25p*cscale}
C2 pbias vdd {0.25p*cscale}
C3 vmid vss {0.1p*cscale}

Cw_enb enb vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_vmid vmid vss {cwire}
.ends pll_bias
