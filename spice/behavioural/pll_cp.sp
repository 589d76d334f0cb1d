* pll_cp, behavioural
.subckt pll_cp vdd vss up upb dn dnb icp0 icp1 en_cp nbias pbias iptat vctrl
Bpump vss vctrl i = 10.9u*(0.25 + 0.75*ptat)*(1 + 2*u(v(icp1)-0.35) + u(v(icp0)-0.35))/rscale*u(v(en_cp)-0.35)
+ * 0.5*(tanh((v(up)-0.35)/0.03) - tanh((v(dn)-0.35)/0.03))
.ends pll_cp
