* pll_oscdiv, behavioural
* the ring, splitter and dividers of one band seen from the regulator and the PFD: a quadrature
* oscillator at the divided rate whose frequency follows vring through the band's measured tuning, the
* ring's measured current drawn from vring, and div_clk rotated by the divider's measured delay.
* osc_v0-4, osc_f0-4 (output frequency), load_v0-2, load_i0-2 and osc_delay (radians at the divided
* rate) come from the deck, fitted to the corner's block benches. The deck sets the start phase on x and y.
.subckt pll_oscdiv vdd vss vring div_clk
Bload vring vss i = pwl(v(vring), {load_v0}, {load_i0}, {load_v1}, {load_i1}, {load_v2}, {load_i2})
Bomega omega vss v = 6.283185307e-9/16*pwl(v(vring), {osc_v0}, {osc_f0}, {osc_v1}, {osc_f1}, {osc_v2}, {osc_f2},
+ {osc_v3}, {osc_f3}, {osc_v4}, {osc_f4})
Bx vss x i = -v(omega)*v(y) + v(x)*(1 - v(x)*v(x) - v(y)*v(y))
By vss y i = v(omega)*v(x) + v(y)*(1 - v(x)*v(x) - v(y)*v(y))
Cx x vss 1e-9
Cy y vss 1e-9

* the rising edge falls where the rotated phase passes 3 pi / 2
Bout div_clk vss v = v(vdd)*0.5*(1 + tanh((v(x)*cos({osc_delay}) - v(y)*sin({osc_delay}))/0.02))
.ends pll_oscdiv
