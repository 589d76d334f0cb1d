* cml2cmos, behavioural
.subckt cml2cmos vdd vss i ib q qb nbias pbias out
Bout out vss v = v(vdd)*0.5*(1 + tanh((v(i)-v(ib))/0.02))
.ends cml2cmos
