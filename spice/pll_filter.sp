* pll_filter
.subckt pll_filter vdd vss vctrl vmid preset nbias pbias

* loop filter
R1 vctrl vc1 {3.3k*rscale} $ 70 mV at the 21 uA pump, 88 mV took the bandwidth past 30 MHz
C1 vc1 vss {26p*cscale} $ zero with R1 at 86 ns, some 35 reference cycles
C2 vctrl vss {0.54p*cscale} $ takes the pump's pulses off vctrl, about C1/48

* preset inverter
N1 presetb preset vdd vdd pmos_lvt l=20n nfin=2 $ static, presetb drives 12 gate fins
N2 presetb preset vss vss nmos_lvt l=20n nfin=2 $ as N1

* tail gate, switched between nbias and vss
N3 nbias preset ntail vss nmos_lvt l=20n nfin=2 $ passes nbias to the tail's gate, no dc current
N4 ntail presetb vss vss nmos_lvt l=20n nfin=2 $ as N3, grounds the tail's gate while idle
N5 tail ntail vss vss nmos_lvt l=20n nfin=80 $ 40 units, about 360 uA at tt

* preset buffer
* the feedback input senses vc1 behind the switch, so the switch resistance sits inside the loop
N6 x vmid tail vss nmos_slvt l=40n nfin=80 $ slvt keeps the tail in saturation at 0.665 V
N7 out vc1 tail vss nmos_slvt l=40n nfin=80 $ as N6
N8 x x vdd vdd pmos_slvt l=40n nfin=84 $ sized so x sits near vmid, which cancels the systematic offset
N9 out x vdd vdd pmos_slvt l=40n nfin=84 $ as N8
N10 x preset vdd vdd pmos_lvt l=20n nfin=2 $ pulls x to vdd while idle, no dc current

* switch onto vc1
N11 out preset vc1 vss nmos_lvt l=20n nfin=8 $ inside the buffer's loop, so its resistance costs no accuracy
N12 out presetb vc1 vdd pmos_lvt l=20n nfin=8 $ as N11

* park out at vmid while off
* both switch devices then see a reverse gate drive and little drain-source voltage, which keeps vc1 leakage low
N13 out presetb vmid vss nmos_lvt l=20n nfin=2 $ holds out at vmid while idle, carries only leakage
N14 out preset vmid vdd pmos_lvt l=20n nfin=2 $ as N13

Cw_vctrl vctrl vss {cwire}
Cw_vc1 vc1 vss {cwire}
Cw_presetb presetb vss {cwire}
Cw_ntail ntail vss {cwire}
Cw_tail tail vss {cwire}
Cw_x x vss {cwire}
Cw_out out vss {cwire}
.ends pll_filter
