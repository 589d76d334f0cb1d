# CPU time

The CI run of a clean clone at commit b85823c (`bash .ci/run` with an empty HOME and CI=true) took 1 hour 9
minutes 40 seconds of wall time on this machine's 8 cores and 19076 CPU-seconds (318 CPU-minutes, with the
set-up and the 507 unit tests), and ended SIGNOFF PASS with exit 0. The spec check took 2999 s of wall time
and the faults 1146 s. That passes the 200 CPU-minutes that leave room for a machine with 2 cores, where CI
stops at 120 minutes (pending row cpu-budget). `make signoff` runs `signoff run -j 6` on 8 cores, because
divmc adds three workers of its own and the flow runs on four threads, and the CPU time of a bench grows with
the load of the machine (the vco bench at ss took 207 CPU-seconds beside one other job and 316 beside nine).
Each figure below is the bench's own CPU time in seconds from that run (bench_cpu_s, flow_cpu_s for the
flow, the analysis time for the startup deck), in the order of the plan's bench table.

| Bench | tt | ss | ff | Total |
|---|---|---|---|---|
| vco (cml_div4 on the splitter) | 274 | 209 | 267 | 750 |
| vco at ff, 105 °C and 0.665 V (row out_low_fast_hot) | | | 259 | 259 |
| div | 233 | 223 | 202 | 658 |
| divmc (four workers) | 779 | | | 779 |
| model (with the lock run of pll_ctrl) | 447 | 372 | 395 | 1214 |
| loop (calibration and 120 cycles of the whole core) | 2468 | 2319 | 2443 | 7230 |
| spurmc | 853 | | | 853 |
| startup | 24 | 23 | 23 | 70 |
| ripple | 705 | 685 | 789 | 2179 |
| drift | 599 | 632 | 562 | 1793 |
| logic (no corners, Icarus) | about 90 | | | 90 |
| flow (no corners, four threads) | 1484 | | | 1484 |

| Fault | Bench and corners that signoff ran again | CPU (s) | Figure in the faulted copy |
|---|---|---|---|
| pump_reference_doubled | model at tt, ss and ff | 361, 379, 368 | bandwidth 7.91, 8.06 and 11.70 MHz, against 12 |
| band_capacitor_digit | vco at ff, 105 °C and 0.665 V | 251 | out_low_fast_hot 5.47 GHz, against 5.2 |
| band_search_no_final_count | logic | about 90 | 29 failed checks |
| flow_die_too_small | flow, up to the floorplan | 32 | 321% utilization |

The whole settling costs about 20 CPU-seconds a reference cycle at this load (9 to 10 on a quiet machine),
so the loop bench alone holds 38% of the run. The free runs with the divider cost 63 to 74% more than
without it at the same length, which the lock search's longer steps partly return by giving the lock point
with no run of its own (doc/benches.md, Calibration free runs). The work that the plan puts next adds a
core mismatch bench of about 20 CPU-minutes and quadrature benches of about 8, which the present run has no
room for under 200 CPU-minutes. The flow takes far more than the 6 CPU-minutes of the plan, because this
library's detailed router needs about 1000 CPU-seconds for pll_ctrl's 2404 nets (pending row flow-cpu). The
div bench now stays within the 240 CPU-seconds that the plan gave it.
