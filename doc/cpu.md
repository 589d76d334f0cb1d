# CPU time

The CI run of a clean clone at commit 4bbc28d (`bash .ci/run` with an empty HOME and CI=true) took 1 hour 29
minutes 15 seconds of wall time on this machine's 8 cores and 22793 CPU-seconds (380 CPU-minutes, with the
set-up and the 538 unit tests), and ended SIGNOFF PASS with exit 0. The spec check took 3612 s of wall time
and the faults 1699 s. That passes the 200 CPU-minutes that leave room for a machine with 2 cores, where CI
stops at 120 minutes (pending row cpu-budget). `make signoff` runs `signoff run -j 6` on 8 cores, because
divmc adds three workers of its own and the flow runs on four threads, and the CPU time of a bench grows with
the load of the machine (the vco bench at ss took 207 CPU-seconds beside one other job and 316 beside nine).
Each figure below is the bench's own CPU time in seconds from that run (bench_cpu_s, flow_cpu_s for the
flow, the analysis time for the startup deck), in the order of the plan's bench table, with the totals of
the runs at commits af30477 and b85823c beside it.

| Bench | tt | ss | ff | Total | Total at af30477 | Total at b85823c |
|---|---|---|---|---|---|---|
| vco (cml_div4 on the splitter) | 377 | 301 | 339 | 1017 | 1079 | 750 |
| vco at ff, 105 °C and 0.665 V (row out_low_fast_hot) | | | 322 | 322 | 328 | 259 |
| div | 265 | 300 | 268 | 833 | 943 | 658 |
| divmc (four workers) | 1132 | | | 1132 | 1164 | 779 |
| model (with the lock cases of pll_ctrl) | 659 | 570 | 557 | 1786 | 1889 | 1214 |
| loop (calibration and 120 cycles of the whole core) | 2833 | 2766 | 2902 | 8501 | 8868 | 7230 |
| spurmc (since replaced by coremc) | 1067 | | | 1067 | 990 | 853 |
| startup | 21 | 23 | 20 | 64 | 49 | 70 |
| ripple | 916 | 752 | 840 | 2508 | 2992 | 2179 |
| drift | 622 | 629 | 616 | 1867 | 2006 | 1793 |
| logic (no corners, Icarus) | about 50 | | | 50 | 50 | 90 |
| flow (no corners, four threads) | 1215 | | | 1215 | 1203 | 1484 |

| Fault | Bench and corners that signoff ran again | CPU (s) | Figure in the faulted copy |
|---|---|---|---|
| pump_reference_doubled | model at tt, ss and ff | 634, 501, 517 | bandwidth 7.91 MHz at tt (7.91 to 11.70 over the corners), against 12 |
| band_capacitor_digit | vco at ff, 105 °C and 0.665 V | 386 | out_low_fast_hot 5.47 GHz, against 5.2 |
| band_search_no_final_count | logic | about 50 | 40 failed checks |
| flow_die_too_small | flow, up to the floorplan | 46 | 318% utilization |

No analog bench changed between the runs at b85823c and af30477 but the model bench, and the unchanged
benches took 12 to 49% more CPU time at af30477 (the vco bench at tt 383 against 274 CPU-seconds, the loop
bench 21% more), so this machine ran slower there, and about as slow at 4bbc28d. The model bench's lock
cases, which run from four start phases and hold the pump off on both sides of the searched band, take
about 30 CPU-seconds a corner in Icarus. The logic bench's 42 cases took 51 CPU-seconds in a run of its own
at commit f022001.

The whole settling costs about 24 CPU-seconds a reference cycle in this run (20 at b85823c, 9 to 10 on a quiet machine),
so the loop bench alone holds 37% of the run. The free runs with the divider cost 63 to 74% more than
without it at the same length, which the lock search's longer steps partly return by giving the lock point
with no run of its own (doc/benches.md, Calibration free runs). The core mismatch bench (coremc), which
replaces spurmc, took 4051 CPU-seconds at tt and 914 at ff in its design runs at commit e2f5d7b with three workers, against
the 20 CPU-minutes that the plan gives it (pending row coremc-cpu), and the quadrature benches that the plan
puts next add about 8. The present run has no room for either under 200 CPU-minutes. The flow takes far more than the 6 CPU-minutes of the plan, because this
library's detailed router needs about 1000 CPU-seconds for pll_ctrl's 2458 nets (pending row flow-cpu). The
div bench took 233, 223 and 202 CPU-seconds at b85823c, within the 240 that the plan gave it, 291 to
329 in the slower run at af30477 and 265 to 300 at 4bbc28d with the same bench (pending row div-cpu).
