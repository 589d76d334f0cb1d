# CPU time

The CI run of a clean clone at commit b967fa4 (`bash .ci/run` with an empty HOME and CI=true, with the
shared folder beside the clone, timed with `/usr/bin/time -v`) took 46 minutes 58 seconds of wall time on
this machine's 8 cores and 16398 CPU-seconds (273 CPU-minutes, 16287 user and 111 system), and ended
SIGNOFF OPEN with 56 of 58 spec items and 4 of 4 faults, the two ripple rows missed and pending. The spec
check took 2356 s and the faults 437 s of wall time. A clean clone of commit 6c3be04, before the crossing
rows at fast devices, 105 °C and 0.735 V and the diode under vmid, run the same way on the same machine
right after it, took 43 minutes 6 seconds and 14659 CPU-seconds (244 CPU-minutes), with a spec check of
2151 s and faults of 407 s, and ended SIGNOFF OPEN with 54 of 56 spec items. Both are far over the 170
CPU-minutes and the 30 minutes that CI aims at (pending row cpu-budget).

This machine runs every bench longer than the one of the runs below, the unchanged ones too (vco at tt 196
and 155 CPU-seconds against 104 at commit 753ec32, div at tt 319 and 314 against 206, the flow 525 and 571
against 415). Between the two runs here the benches whose decks did not change moved by up to 15% (coremc
at tt 2057 and 2366, loop at tt 1617 and 1816), so a difference between them below about 15% of a bench
is not a change of the design. The new rows add one model run, 447 CPU-seconds here. A third run, a clean
clone of commit 575b07c (documents and the datasheet's sentences changed, every row's figure the same as at
b967fa4), took 38 minutes 47 seconds and 13623 CPU-seconds (227 CPU-minutes), with a spec check of 1957 s
and faults of 342 s, and its new model run 345 CPU-seconds.

On 2 cores the run at b967fa4 would take about 35 s of set-up and unit tests, plus half of the spec stage's
CPU time (about 15,926 CPU-seconds, so 7,963 s), plus the fault stage's 437 s, about 8,435 s or 141
minutes, against the 100 minutes that CI allows there, and the run at 6c3be04 about 126 minutes. Neither
was run on a 2-core machine.

| Bench | b967fa4 tt | ss | ff | 6c3be04 tt | ss | ff |
|---|---|---|---|---|---|---|
| vco | 155 | 138 | 185 | 196 | 178 | 211 |
| vco at ff, 105 °C and 0.665 V (row out_low_fast_hot) | | | 181 | | | 169 |
| div | 314 | 313 | 295 | 319 | 311 | 299 |
| divmc (four workers) | 897 | | | 837 | | |
| model | 456 | 455 | 429 | 416 | 464 | 465 |
| model at ss and −40 °C, and at ff, 105 °C and 0.665 V | | 489 | 453 | | 461 | 395 |
| model at ff, 105 °C and 0.735 V (new rows) | | | 447 | | | |
| loop | 1816 | 1435 | 1768 | 1617 | 1296 | 1493 |
| coremc (four workers; tt and ff) | 2366 | | 588 | 2057 | | 534 |
| drift | 543 | 622 | 548 | 510 | 529 | 522 |
| flow (no corners, four threads) | 571 | | | 525 | | |

## Run at commit 753ec32

The CI run of a clean clone at commit 753ec32 (`bash .ci/run` with an empty HOME and CI=true, with the
shared folder beside the clone, timed with `/usr/bin/time -v`) took 29 minutes 43 seconds of wall time on
this machine's 8 cores and 10086 CPU-seconds (168 CPU-minutes, 10044 user and 42 system), and ended
SIGNOFF PASS with 54 of 54 spec items and 4 of 4 faults. The spec check took 1484 s and the faults 280 s of
wall time. It meets the 170 CPU-minutes and the 50 minutes of wall time on 8 cores. The benches printed
9528 CPU-seconds in all, and the faults took 271, 106, 14 and about 5 CPU-seconds.

On 2 cores the run would take the set-up's 21 s, plus half the spec stage's CPU time (about 9,670
CPU-seconds, so 4,835 s), plus the fault stage's 280 s, about 5,136 s or 86 minutes, against 100. It was
not run on a 2-core machine.

| Bench | tt | ss | ff | Total | Total at 238287b |
|---|---|---|---|---|---|
| vco (cml_div4 on the splitter) | 104 | 96 | 117 | 317 | 314 |
| vco at ff, 105 °C and 0.665 V (row out_low_fast_hot) | | | 101 | 101 | 99 |
| div | 206 | 198 | 190 | 594 | 593 |
| divmc (four workers) | 557 | | | 557 | 555 |
| model (with the lock cases of pll_ctrl) | 273 | 296 | 286 | 855 | 830 |
| model at ss and −40 °C, and at ff, 105 °C and 0.665 V (the crossing rows) | | 305 | 268 | 573 | |
| loop (calibration, the whole core from its own lock until settled, 80, 40 and 60 cycles, and 52 cycles of supply ripple) | 1143 | 893 | 1069 | 3105 | 3221 |
| coremc (four workers; tt and ff) | 1413 | | 374 | 1787 | 2143 |
| drift | 404 | 416 | 404 | 1224 | 1171 |
| flow (no corners, four threads) | 415 | | | 415 | 431 |

The crossing rows cost 573 CPU-seconds, and the free runs 5 mV either side of the lock add about 10 to
20 CPU-seconds to every calibration. The coremc bench paid for both: every seed now starts from the nominal
part's running state instead of a 40 ns start with uic of its own (about 57 CPU-seconds a seed), and at ff
the nominal runs only its trim, band search and lock search. The loop at ss settles in 40 cycles where it
took 64, with the model's bandwidth there raised from 15.2 to 20.5 MHz by the pump's share from iptat; the
waves of the two runs were not compared beyond their phase errors.

Since that run the drift bench's free runs at −40 °C start from the 105 °C running state moved to the
cold operating point, in place of a 40 ns start with uic of their own (Benches, drift bench, Starts).
`signoff sim signoff/pll.toml drift --corner CORNER` at commit 23f34c1, one corner at a time, took 348,
370 and 352 CPU-seconds at tt, ss and ff (1070 in all), where the same command at commit e323b2a took 394
at tt on the same machine. The table keeps the CI run's figures until the next CI run.

## Run at commit 238287b

The CI run of a clean clone at commit 238287b (`bash .ci/run` with an empty HOME and CI=true, with the
shared folder beside the clone, timed with `/usr/bin/time -v`) took 30 minutes 18 seconds of wall time on
this machine's 8 cores and 9879 CPU-seconds (165 CPU-minutes, 9836 user and 43 system), and ended SIGNOFF
PASS with 50 of 50 spec items and 4 of 4 faults. Set-up, the 643 unit tests and the lock check took about
21 s of wall time, the spec check 1529 s and the faults 272 s. It meets the 170 CPU-minutes and the 50
minutes of wall time on 8 cores.

On 2 cores the run would take the set-up's 21 s, plus half the spec stage's CPU time, plus the fault
stage's wall time. The spec stage took about 9,466 CPU-seconds (9879 less about 393 of the faults, which
are 267, 106, 15 and about 5 CPU-seconds, and about 20 of the set-up), half of it 4,733 s. With the fault
stage's 272 s that is about 5,026 s, or 84 minutes, against 100. It was not run on a 2-core machine.

A second clean-clone CI run at commit 276d9a4 (the same way, in a clone beside the shared folder), after
a change that shares one reader of a run's last raw point and takes the ring's start from the existing
helper, gave a `values.csv` equal to the first and ended SIGNOFF PASS in 30 minutes 9 seconds and 9813
CPU-seconds (164 CPU-minutes, 9773 user and 40 system), with a spec check of 1515 s and faults of 277 s.
Its faults took 271, 112, 15 and about 5 CPU-seconds, so its 2-core arithmetic gives about 21 s plus half
of 9,390 spec CPU-seconds plus 277 s, about 83 minutes. The tables below are from the run at 238287b.

| Bench | tt | ss | ff | Total | Total at a521e8d |
|---|---|---|---|---|---|
| vco (cml_div4 on the splitter) | 103 | 96 | 115 | 314 | 378 |
| vco at ff, 105 °C and 0.665 V (row out_low_fast_hot) | | | 99 | 99 | 196 |
| div | 206 | 197 | 190 | 593 | 465 |
| divmc (four workers) | 555 | | | 555 | 785 |
| model (with the lock cases of pll_ctrl) | 269 | 281 | 280 | 830 | 797 |
| loop (calibration, the whole core from its own lock until settled, 80, 64 and 60 cycles, and 52 cycles of supply ripple) | 1145 | 1025 | 1051 | 3221 | 3906 |
| coremc (four workers; tt and ff) | 1710 | | 433 | 2143 | 2436 |
| ripple (gone, its row now read by the loop bench) | | | | | 2696 |
| drift | 385 | 394 | 392 | 1171 | 1026 |
| flow (no corners, four threads) | 431 | | | 431 | 552 |

| Fault | Bench and corners that signoff ran again | CPU (s) at 238287b | Figure in the faulted copy |
|---|---|---|---|
| pump_reference_doubled | model at tt (row bandwidth_typical) | 267 | bandwidth 9.04 MHz against 12 |
| band_capacitor_digit | vco at ff, 105 °C and 0.665 V | 106 | out_low_fast_hot 5.45 GHz against 5.2 |
| band_search_no_final_count | logic | no figure printed | 40 failed checks |
| flow_die_too_small | flow, up to the floorplan | 15 | 318% utilization |

Most of the saving is the ripple bench's 2696 CPU-seconds. Its row now reads the loop bench, whose
settled whole core goes on with the ripple for 52 reference cycles, and whose settling from the loop's own
lock stops at 80, 64 and 60 cycles where it stopped at 120, 140 and 76. The whole core took 6.3, 6.0 and
6.3 CPU-seconds a reference cycle over its run (transistor_cpu_s 894, 759 and 777). The calibration's free
runs are now one paused run from a running state, which took divmc down and div, drift and the model bench
slightly up, because each free run now waits until vring settles. The vco bench's decks did not change. The figures of a521e8d in the last column are from the run described below.

## Run at commit a521e8d

The CI run of a clean clone at commit a521e8d (`bash .ci/run` with an empty HOME and CI=true, timed with
`/usr/bin/time -v`) took 43 minutes 42 seconds of wall time on this machine's 8 cores and 13949
CPU-seconds (232 CPU-minutes, 13852 user and 96 system), and ended SIGNOFF PASS with 50 of 50 spec items
and 4 of 4 faults. Set-up, the 630 unit tests and the lock check took about 21 s of wall time, the spec
check 2335 s and the faults 266 s. It meets 50 minutes of wall time on 8 cores and misses the 170
CPU-minutes (pending row cpu-budget).

A second clean-clone CI run at commit e4ab101, which adds the vco bench's 3 ps limit to that commit, ended
SIGNOFF PASS with 50 of 50 spec items and 4 of 4 faults in 41 minutes 51 seconds and 13068 CPU-seconds
(218 CPU-minutes, 12983 user and 85 system), with a spec check of 2274 s and faults of 210 s. `make
crossings` ran on two more cores beside it. Its benches printed 12508 CPU-seconds in all, and its 2-core
arithmetic comes to about 21 s plus half of about 12,700 spec CPU-seconds plus 210 s, about 110 minutes. The
tables below are from the run at commit a521e8d.

On 2 cores the run at commit a521e8d would take the set-up's 21 s, plus half the spec stage's CPU time, plus the fault
stage's wall time. The spec stage took about 13,435 CPU-seconds (13949 less about 494 of the faults, which
are 256, 206, 27 and about 5 CPU-seconds, and about 20 of the set-up), half of it 6,717 s. With the fault
stage's 266 s that is about 7,004 s, or 117 minutes, against 100. It was not run on a 2-core machine.

| Bench | tt | ss | ff | Total | Total at 8ac9739 |
|---|---|---|---|---|---|
| vco (cml_div4 on the splitter) | 125 | 112 | 141 | 378 | 517 |
| vco at ff, 105 °C and 0.665 V (row out_low_fast_hot) | | | 196 | 196 | 131 |
| div | 169 | 156 | 140 | 465 | 555 |
| divmc (four workers) | 785 | | | 785 | 530 |
| model (with the lock cases of pll_ctrl) | 263 | 257 | 277 | 797 | 860 |
| loop (calibration and the whole core until settled, 120, 140 and 76 cycles) | 1371 | 1489 | 1046 | 3906 | 3873 |
| coremc (four workers; tt and ff) | 1872 | | 564 | 2436 | 2126 |
| ripple | 883 | 886 | 927 | 2696 | 2462 |
| drift | 330 | 355 | 341 | 1026 | 1023 |
| flow (no corners, four threads) | 552 | | | 552 | 541 |

| Fault | Bench and corners that signoff ran again | CPU (s) at a521e8d | Figure in the faulted copy |
|---|---|---|---|
| pump_reference_doubled | model at tt (row bandwidth_typical) | 255 | bandwidth 8.55 MHz against 12 |
| band_capacitor_digit | vco at ff, 105 °C and 0.665 V | 206 | out_low_fast_hot 5.45 GHz against 5.2 |
| band_search_no_final_count | logic | no figure printed | 40 failed checks |
| flow_die_too_small | flow, up to the floorplan | 27 | 318% utilization |

The whole settling took 8.7, 8.4 and 9.3 CPU-seconds a reference cycle at tt, ss and ff (transistor_cpu_s
1109, 1235 and 778), and the stopping rule ended it at 120, 140 and 76 cycles, where the run at 8ac9739
took 120 at every corner. The loop's tail after its overshoot falls through the filter's zero, so the rule
stops later at ss than the 120 cycles before and saves only at ff. The fault stage fell from 730 to 266 s
of wall time, because the pump's fault reruns one model bench at tt. The steps of the calibration (Bench
notes, Calibration free runs, Steps) cut the model bench's CPU time in side-by-side runs by about a third,
but in this run most benches took more CPU time than in the run at 8ac9739 with less work: the loop bench at
tt spent 8.7 CPU-seconds a cycle against 8.2 in its design run at commit 44aa0b8, coremc at tt 1872 against
1508 in its design run, and ripple at tt 883 against 756. The stated start of the divider decks added four
short runs of the static parts to every divider deck and judges the chain from 32 input cycles, which took
divmc from 530 to 785 CPU-seconds.

Five attempts were made on the budget, recorded with their figures in the pending row cpu-budget. The
levers that the run leaves are these.

- A cheaper whole-core cycle: no solver option moved the time points or Newton iterations of a 10 ns run
  of the whole core (design review, W1), and no two devices merge. Shorter delay chains in the PFD would
  take about 16 of its 317 devices, about 5% of the 3906 + 2696 CPU-seconds of the loop and ripple benches,
  and would change what the window and reset delay track over the corners.
- One calibration for the model and loop benches: both run the same calibration at every corner, and the
  loop bench's part outside its start and settling run is 217, 216 and 231 CPU-seconds at tt, ss and ff,
  about 660 in all. Both hold locked rows, so one bench for both needs a change of the lock.
- The ripple pair as the continuation of the loop bench's settled state, with the settled cycles as the
  quiet reference: the ripple bench would keep only its rippled run, so it would lose 883 − 389, 886 − 391
  and 927 − 386 CPU-seconds at tt, ss and ff, about 1530 in all, if the rippled run kept its length. The ripple rows are locked to the ripple bench, so this too needs a change of the
  lock.
- coremc inside the loop bench at tt and ff: coremc's own calibration repeats the loop bench's at those two
  corners (its calibration_cpu_s, 244 and 241), about 485 CPU-seconds. Its rows are the project's, so
  this needs no change of the lock. It was not done.

Without the PFD's 5%, these come to about 2675 CPU-seconds, which would bring a run like this one to about
188 CPU-minutes, still above 170.

The CI run of a clean clone at commit 8ac9739 (`bash .ci/run` with an empty HOME and CI=true, timed with
`/usr/bin/time -v`) took 48 minutes 32 seconds of wall time on this machine's 8 cores and 13685 CPU-seconds
(228 CPU-minutes, 13595 user and 90 system), and ended SIGNOFF PASS. Set-up and the 590 unit tests took 29 s
of wall time, the spec check 2153 s and the faults 730 s. Against the run at commit da93bf6 below, only the
ripple bench's window (100 ns from 20 ns) and two logic cases changed, and every bench took about half its
CPU time, so this machine ran about twice as fast (the loop bench about 10.5 CPU-seconds a reference cycle
against about 21). The run meets 50 minutes of wall time on 8 cores and misses the 170 CPU-minutes (pending
row cpu-budget). On 2 cores: 29 s of set-up, plus half the spec stage's CPU time (13685 less about 880 of the
faults and about 40 of the set-up, about 12,770 CPU-seconds, so about 6,380 s or 106 minutes), plus the
fault stage's 730 s (12 minutes, the pump fault's model bench at tt, ss and ff in turn), is about 119
minutes against 100. It was not run on a 2-core machine.

| Bench | tt | ss | ff | Total |
|---|---|---|---|---|
| vco (cml_div4 on the splitter) | 171 | 152 | 194 | 517 |
| vco at ff, 105 °C and 0.665 V (row out_low_fast_hot) | | | 131 | 131 |
| div | 195 | 198 | 162 | 555 |
| divmc (four workers) | 530 | | | 530 |
| model (with the lock cases of pll_ctrl) | 289 | 302 | 269 | 860 |
| loop (calibration and 120 cycles of the whole core) | 1257 | 1283 | 1333 | 3873 |
| coremc (four workers; tt and ff) | 1561 | | 565 | 2126 |
| ripple | 827 | 770 | 865 | 2462 |
| drift | 335 | 357 | 331 | 1023 |
| flow (no corners, four threads) | 541 | | | 541 |

| Fault | Bench and corners that signoff ran again | CPU (s) at 8ac9739 |
|---|---|---|
| pump_reference_doubled | model at tt, ss and ff | 232, 233, 246 |
| band_capacitor_digit | vco at ff, 105 °C and 0.665 V | 127 |
| band_search_no_final_count | logic | no figure printed |
| flow_die_too_small | flow, up to the floorplan | 18 |

The div bench read 195, 198 and 162 CPU-seconds, inside the 240 that the plan gave it at every corner, so
its pending row is removed; the bench is unchanged since commit b85823c (233, 223 and 202) and its figures
moved with the machine.

The CI run of a clean clone at commit da93bf6 (`bash .ci/run` with an empty HOME and CI=true, timed with
`/usr/bin/time -v`) took 1 hour 27 minutes 25 seconds of wall time on this machine's 8 cores and 24654
CPU-seconds (411 CPU-minutes, 24534 user and 120 system), and ended SIGNOFF FAIL, because the ripple bench's
quiet run was not in lock at tt and ff. The spec check took 3919 s of wall time and the faults 1274 s. The
bias and the pump were resized for matching between that run and the one below, the PFD's window run now
waits 8 ns before its first edge, the loop bench adds a 10 ns start run and six reference cycles before the
pump, and the div bench's start-up run holds 480 input cycles. Bench figures of that run: vco 317, 285 and
361 (243 at ff, 105 °C and 0.665 V), div 364, 313 and 331, divmc 980, model 544, 574 and 507, loop 2477,
2541 and 2584, coremc 3155 at tt and 1191 at ff, ripple 953 at ss (failed at tt and ff), drift 620, 609 and
630, and the flow 1144, at tt, ss and ff. The run after it, with the ripple window moved to 100 ns, was not
made.

The CI run of a clean clone at commit 29ed4a0 (`bash .ci/run` with an empty HOME and CI=true) took 1 hour 23 minutes 30 seconds
of wall time on this machine's 8 cores and 23449 CPU-seconds (391 CPU-minutes, with the set-up and the 587
unit tests), and ended SIGNOFF OPEN. The spec check took 3701 s of wall time and the faults 1262 s. That
passes the 200 CPU-minutes that leave room for a machine with 2 cores, where CI stops at 120 minutes (pending row
cpu-budget). `make signoff` runs `signoff run -j 6` on 8 cores, because divmc and coremc add workers of their own
and the flow runs on four threads, and the CPU time of a bench grows with the load of the machine (the vco bench
at ss took 207 CPU-seconds beside one other job and 316 beside nine). Each figure below is the bench's own CPU time
in seconds from that run (bench_cpu_s, flow_cpu_s for the flow, the analysis time for the startup deck), in the
order of the plan's bench table, with the totals of the runs at commits 4bbc28d and af30477 beside it.

| Bench | tt | ss | ff | Total | Total at 4bbc28d | Total at af30477 |
|---|---|---|---|---|---|---|
| vco (cml_div4 on the splitter) | 316 | 245 | 330 | 891 | 1017 | 1079 |
| vco at ff, 105 °C and 0.665 V (row out_low_fast_hot) | | | 288 | 288 | 322 | 328 |
| div | 283 | 272 | 228 | 783 | 833 | 943 |
| divmc (four workers) | 1019 |  |  | 1019 | 1132 | 1164 |
| model (with the lock cases of pll_ctrl) | 612 | 510 | 497 | 1619 | 1786 | 1889 |
| loop (calibration and 120 cycles of the whole core) | 2503 | 2389 | 2609 | 7501 | 8501 | 8868 |
| coremc (four workers; tt and ff) | 3274 |  | 857 | 4132 | 1067 (spurmc) | 990 (spurmc) |
| startup | 15 | 21 | 18 | 54 | 64 | 49 |
| ripple | 857 | 806 | 881 | 2544 | 2508 | 2992 |
| drift | 516 | 523 | 565 | 1604 | 1867 | 2006 |
| logic (no corners, Icarus) | about 50 | | | 50 | 50 | 50 |
| flow (no corners, four threads) | 1153 | | | 1153 | 1215 | 1203 |

| Fault | Bench and corners that signoff ran again | CPU (s) in the run at 4bbc28d | Figure in the faulted copy at 4bbc28d |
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
329 in the slower run at af30477 and 265 to 300 at 4bbc28d with the same bench, and 162 to 198 at 8ac9739.
