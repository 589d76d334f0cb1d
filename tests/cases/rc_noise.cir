rc noise density for the wrdata reader test
* generator of rc_noise.txt, run as ngspice -b rc_noise.cir in this folder
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
noise v(out) vin dec 10 1e3 1e10
setplot previous
wrdata rc_noise.txt onoise_spectrum
.endc
.end
