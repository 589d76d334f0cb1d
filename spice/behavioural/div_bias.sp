* div_bias, behavioural
.subckt div_bias vdd vss en_bias nbias pbias trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vb_n vb_p
Bvbn vb_n vss v = 0.45*u(v(en_bias)-0.35)
Bvbp vb_p vss v = 0.25*u(v(en_bias)-0.35)
.ends div_bias
