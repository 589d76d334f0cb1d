rc step response for the wrdata reader test
* generator of rc_step.txt, run as ngspice -b rc_step.cir in this folder
vin in 0 pulse(0 0.7 10p 5p 5p 200p 400p)
r1 in out 1k
c1 out 0 20f
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p 200p
wrdata rc_step.txt v(in) v(out) i(vin)
.endc
.end
