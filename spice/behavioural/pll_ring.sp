* pll_ring, behavioural
* quadrature integrators with amplitude control keep the phase bounded over long runs, and a
* 20 ps kick at the start leaves the unstable rest point;
* vco_f0, vco_v0, vco_kv and vco_step come from the deck, fitted to the ring's own bench
.subckt pll_ring vdd vss vring band0 band1 band2 band3 tap
Bomega omega vss v = 6.283185307e-9*(vco_f0 + vco_kv*(v(vring)-vco_v0)
+ + vco_step*(8*u(v(band3)-0.35) + 4*u(v(band2)-0.35) + 2*u(v(band1)-0.35) + u(v(band0)-0.35) - 8))
Bx vss x i = -v(omega)*v(y) + 2*v(x)*(1 - v(x)*v(x) - v(y)*v(y)) + 50*u(20p-time)
By vss y i = v(omega)*v(x) + 2*v(y)*(1 - v(x)*v(x) - v(y)*v(y))
Cx x vss 1e-9
Cy y vss 1e-9
Btap tap vss v = v(vring)*0.5*(1 + tanh(v(x)/0.05))
.ends pll_ring
