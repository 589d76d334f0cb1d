rc step response for the paused-run test, with no control block
vin in 0 pulse(0 0.7 10p 5p 5p 200p 400p)
r1 in out 1k
c1 out 0 20f
.end
