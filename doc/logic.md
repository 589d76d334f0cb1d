# Control logic

`pll_ctrl` (`rtl/pll_ctrl.sv`) runs on ref_clk and calibrates the loop before it closes it. Every
frequency decision is a count of div_clk edges against a window of reference cycles. div_clk drives an
8-bit Gray-coded counter in its own domain (`rtl/div_count.sv`), which two flip-flops bring into ref_clk,
and a count is the difference of two samples. The decisions are those of `pamring/rules.py`, which the
analog benches apply to measured frequencies. Lock is judged by phase, from phase_bad.

| Port | Direction | Meaning |
|---|---|---|
| ref_clk, rst_n | in | 400 MHz reference; reset asserted at once, released on ref_clk |
| div_clk, phase_bad | in | divided clock and the PFD's window bit, each synchronised |
| enable | in | starts calibration, and returns everything to idle when low |
| addr[3:0], wdata[7:0], we, rdata[7:0] | in, out | register port, written on ref_clk, read combinationally |
| band[3:0], trim_n[3:0], trim_p[3:0], icp[1:0] | out | codes to pll_core |
| en_bias, en_ldo, en_cp, preset | out | enables to pll_core |
| locked, lost, cal_fail | out | lock, a loss of lock since enable, and a failed calibration |

| Step | Action | Cycles |
|---|---|---|
| start | en_bias, en_ldo and preset on, codes at their register values | 96 |
| trim | band 8 with vctrl held at vmid, each trim_p from 0 to 15 at the register's trim_n, 3 settled cycles and a 10-cycle count, the most common plausible count kept as the counts arrive | 16 × 13 + 3 |
| trim rule | the longest run of codes within one count of the most common, and its centre | 17 |
| band search | binary search from the top bit, keeping a bit while the 32-cycle count does not exceed 32, then one more count at the final band; 2 settled cycles and 2 that carry the count through the synchroniser | 5 × 36 |
| close | preset off, en_cp on, phase_bad ignored | 16 |
| lock | locked after the set number of clean cycles (64), lost after the set number flagged in a row (4); a watchdog of 256 cycles from close | 64 or more |

The trim changes trim_p on the edge that samples the last count of the code before, because a count is
read two edges after it is sampled. Each count is stored a cycle into the next code and ranked from its
register the cycle after, against the counts that the same trim has stored. A count is plausible inside
the register range (4 to 15 by default). A final band count above 34 at any band, below 30 at band 15 or
below 28 at any other band sets cal_fail and stops with preset on and the pump off. The limit of 28 allows
a band step (up to 3.2 counts near the target over the corners) and a count of phase, so a good part at ss,
whose bands 10, 11 and 12 read 32, 34 and 37, can end on 29, while a band-switch defect that leaves band 7
on 24 fails. The first two trials of the search lie four bands apart, and where their counts differ by
less than 2 the search also ends in cal_fail. A stopped ring leaves div_clk to the first divider's own
oscillation, whose count follows trim_p but not the band, and at ss its count at the trim's choice (34 at
trim_p 1) would otherwise pass the final band's limits. No plausible count fails in the same way. A loop that closes and does not lock within 256
cycles of close sets cal_fail and opens the loop. The watchdog runs only until the first lock, so a later
loss of lock (a band override, a temperature excursion) sets lost and leaves the loop closed to lock again.
Every code and enable is a flip-flop output and moves on the same ref_clk edge as the sequence. Note that
a count of a frequency between two integers reads the lower or the upper integer, depending on the
phase of div_clk against the window, where `rules.count` gives the lower. The decisions on a given set of
counts are exactly the rules'.

| Address | Register | Access | Reset | Bits |
|---|---|---|---|---|
| 0x0 | control | rw | 0x07 | 0 en_bias allowed, 1 en_ldo allowed, 2 en_cp allowed, 4 band override, 5 trim_p override |
| 0x1 | band | rw | 0x08 | 3:0 band override and start value |
| 0x2 | trim | rw | 0x88 | 3:0 trim_n, 7:4 trim_p override and start value |
| 0x3 | pump | rw | 0x01 | 1:0 icp |
| 0x4 | lock cycles | rw | 64 | clean cycles that set locked |
| 0x5 | loss cycles | rw | 4 | flagged cycles in a row that set lost |
| 0x6 | plausible low | rw | 4 | lowest plausible 10-cycle trim count |
| 0x7 | plausible high | rw | 15 | highest plausible 10-cycle trim count |
| 0x8 | status | ro | 0 | 3:0 state, 4 locked, 5 lost, 6 cal_fail |
| 0x9 | codes | ro | 0x18 | 3:0 band, 5:4 icp |
| 0xA | trim codes | ro | 0x88 | 3:0 trim_n, 7:4 trim_p |
| 0xB | count | ro | 0 | last count of the trim or the search |
| 0xC | working window | ro | 0 | 3:0 first and 7:4 last code of the working run |
| 0xD | most common count | ro | 0 | the trim's most common plausible count |

The states are idle 0, start 1, trim 2, trim rule 4, band search 5, close 6, lock 7 and fail 8. The band
override acts outside the trim and its rule pass, which always count at band 8, and with it set the search
is skipped and the loop closes at the override band after the trim. A trim_p override skips the trim.
Writes to the read-only addresses are ignored.

The plausible range is the span of counts that band 8 gives at vmid over every corner and crossing,
widened by two counts at each end. A count is band 8's frequency times 25 ns over 16, and it reads the
integer below or above by phase, so the counts in the table read 6 to 13 and the range is 4 to 15.

| Corner or crossing | Band 8 at vmid | Count in 10 cycles | Run |
|---|---|---|---|
| slow-cold | 4.316 GHz | 6.74 | div bench, crossings run at 87d269c |
| passives-high | 5.161 GHz | 8.06 | div bench, crossings run at 87d269c |
| ss | 5.648 GHz | 8.82 | div bench, CI run at 7e5dfb5 |
| tt | 6.224 GHz | 9.73 | div bench, CI run at 7e5dfb5 |
| passives-low | 7.336 GHz | 11.46 | div bench, crossings run at 87d269c |
| ff | 7.453 GHz | 11.65 | div bench, CI run at 7e5dfb5 |
| fast-hot-low | 7.876 GHz | 12.31 | div bench, crossings run at 87d269c |
| ff at 105 °C | 8.063 GHz | 12.60 | drift bench, CI run at 7e5dfb5 (ff's figure and band8_shift_pct of 8.19%) |

At 0.3 fF band 8 ran 0.3 to 0.5% slower at tt, ss and ff, which changes no integer that a count reads. The
range was 6 to 15 before the crossings, and slow-cold then read exactly 6, so a part slower still there
would have failed its trim. A dead code counts 0, below the new range as well. The only other wrong counts
seen lie above the true count (13 and 15 at trim_p 13 and 14 at passives-low, against 11), where the
one-count rule refuses them, not the range. In the CI run at 7e5dfb5 every trim_p code counted 9, 8 and 11
at tt, ss and ff.

The logic bench (`benches/logic.py`, the `logic` bench of `signoff/pll.toml`) runs the cocotb cases of
`tests/logic/test_pll_ctrl.py` on Icarus Verilog, with the loop model driving div_clk and phase_bad one
reference period at a time from the codes and enables. The model gives no div_clk edges and no pump current
unless en_bias and en_ldo are both high, takes the pump current of the icp code, and divides only at the
trim_n at which its trim window was measured. The cases run on `tests/cases/logic_loop.json`, a loop typed
for them with a straight tuning, a 150 MHz band step and the pump current at every code, which each case
shifts where it needs its bands. It is no corner, and no transistor corner changes these cases. Each case
counts its failed checks, and a case that stops early counts as failed. The bench then runs the reset test,
which samples every output bit on every falling ref_clk edge through a reset from power-up, a calibration,
a reset in the trim with phase_bad high, and a calibration with div_clk stopped, and counts the bits that
are X or Z. The bench prints `failures` and `reset_unknowns`, and exits non-zero when the simulator is
missing, a compile fails or no case runs.

| Case | Checks |
|---|---|
| right band at 0 and at 15 | the end band is chosen, with no cal_fail, and the loop locks |
| band out of reach, fast and slow | cal_fail, the pump off, never locked (design review R7) |
| dead trim codes 0 to 9 | window 10 to 15, code 13, lock (design review S1) |
| every trim code dead | cal_fail with the loop open (design review S1) |
| trim counts of 4 and 15, and of 3 and 16 | accepted at each edge of the plausible range, refused outside it (design review C1) |
| dead pump, and phase_bad stuck high | the loop closes, cal_fail exactly 256 cycles later, then the loop open |
| lock lost after the watchdog's span | phase_bad stuck high for 512 cycles: lost, no cal_fail, the loop closed, and locked again once it clears |
| band override 0, 8, 14 and 15 with the trim automatic | trim and rule pass at band 8, trim counts and code as the rules, the override band after the trim, cal_fail only from the watchdog, lock at band 8 |
| band override two bands faster while locked | lost set, locked cleared |
| loss of lock on exactly the loss count | three flagged cycles in a row keep the lock; four set lost, read in the cycle after the edge that acts on the fourth (design review L9) |
| close blanking's last and first counted cycle | 16 cycles in close; one flag acted on in the last blanked cycle leaves the lock cycle as without it, one in the first counted cycle delays it by one (design review L10) |
| lock on exactly the lock count, reset and written value | with every cycle clean, locked read exactly the lock count (64, and a written 100) of cycles after the close blanking, and not in the cycle before (design review L11) |
| lost held through a relock until enable drops | four flagged cycles set lost, which stays set while locked rises again the lock count later, and clears only once the drop of enable has passed its synchronizer, with status read as 0x27, 0x37 and 0 (design review L12) |
| registers | reset values, write masks, read-only addresses, overrides skip the trim and the search, icp code 3, read-back |
| reset in the trim | outputs at reset values at once, registers reset, a full calibration and lock after release |
| ring stopped from the start, and after the trim | div_clk at the held-tap rate of each trim_p at tt, ss and ff (doc/datasheet.rst, Divider technique), with phase_bad clear: trim counts and band counts at those rates, cal_fail, the pump off, never locked |
| rules on exact counts | 25 count patterns on which the RTL must choose exactly the rules' code, band and cal_fail, and close only on a pass: among them final counts of 29 and 30 at band 15, 34 and 35 at band 0, 27 and 28 at band 7, a slow part ending on 29, the band-switch defect, counts that do not follow the band, first trials one and two counts apart, and seven 10s, a 12 and eight 10s, which must give code 12 |
| a second trim after a first with other counts | the counts left in the ring by the first trim do not enter the second's most common count |

Every case that calibrates also checks both enables high from START until LOCK or FAIL. The bench log
(`test.log` in the run folder) prints each exact-count case's code, band, final count and outcome.

The cases that a corner's parameters change run in the model bench at every corner, against the
parameters that the same run measured (`tests/logic/lock_cases.py`, through `python -m benches.lock_run
PARAMETERS.json`). They are a calibration and lock from four start phases of div_clk (900, 300, −300 and
−900 ps), checked against the rules as above, held for 300 cycles with the phase error under 10 ps over the
last 100, and the pump held off with the band one step either side of the search's, which must reach lock
detection, never lock and end in cal_fail from the watchdog. The lock run prints every figure below, and
exits 1 on any failed check, which the model bench writes as `lock_failures` (project row lock_cases, 0).
`lock_time_ns` is the longest of the four, from enable to the later of locked and the model's phase error
staying under 10 ps.

| Figure (model bench's lock run at commit 0dd938b) | tt | ss | ff |
|---|---|---|---|
| close after enable | 1267.5 ns | 1267.5 ns | 1267.5 ns |
| lock time from 900, 300, −300, −900 ps | 1495, 1517.5, 1572.5, 1607.5 ns | 1562.5, 1605, 1545, 1770 ns | 1470, 1525, 1555, 1570 ns |
| band searched from those phases | 8, 8, 8, 8 | 10, 10, 10, 9 | 5, 5, 4, 5 |
| pump off, oscillator fast | band 10, +9.54% | band 11, +7.70% | band 6, +5.76% |
| pump off, oscillator slow | band 8, −2.86% | band 9, −5.97% | band 4, −3.03% |

Because a count of a frequency between two integers depends on the phase of div_clk, the search picks
band 9 or 10 at ss and band 4 or 5 at ff, and the loop locks in either. At ss band 9 runs 6% below 6.4 GHz
at vmid, so the loop pulls vctrl up through the tail of its filter zero for about 500 ns after close, and
that phase gives the longest lock time. The lock time then keeps less than 20% of the specification's 2 µs
at ss and tt (pending row lock-time-margin). The figures are the printed lines of `python -m
benches.lock_run` at commit 0dd938b, on the parameters that `signoff sim signoff/pll.toml model --corner C`
wrote at commit 729c3cc, whose analog blocks and benches are those of commit 0dd938b. The model benches of
the clean-clone CI runs at commits af30477 and 4bbc28d printed the same figures.

With vmid on a diode the model bench of the clean-clone CI run at commit b967fa4 printed lock times of
1517.5, 1570, 1597.5 and 1617.5 ns at tt (band 8 from every phase), 1705, 1715, 1572.5 and 1530 ns at ss
(bands 10, 10, 11 and 11) and 1590, 1577.5, 1552.5 and 1467.5 ns at ff (band 3), so at ss the phases that
leave the search one band below the model bench's band 11 give the longest.

`tests/cases/loop_tt_settling.csv` and `loop_tt_parameters.json` are the phase error series and the
parameters of the loop bench's whole settling at tt at commit 79b7166, on which the unit tests check that
the fitted model gives that run's step_mismatch_pct and that a pump current or an oscillator gain off by a
factor of 2 gives more than 20%.

The logic's planted fault, `tests/faults/band_search_no_final_count.patch`, drops the count at the final
band, so the search judges the limits on the last trial band's count and closes 36 cycles early (design
review R7). `signoff run` applies it to a copy of the project and requires the row logic_bench to fail
there. Run by hand in such a copy at commit f022001, the logic bench failed 40 of its 595 checks, each
where the RTL counted four bands against the rules' five.
