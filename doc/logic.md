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
| trim | band 8 with vctrl held at vmid, each trim_p from 0 to 15 at the register's trim_n, 3 cycles of settling and a 10-cycle count | 16 × 13 |
| trim rule | the most common plausible count, then the longest run of codes within one count of it, and its centre | 33 |
| band search | binary search from the top bit, keeping a bit while the 32-cycle count does not exceed 32, then one more count at the final band | 5 × 36 |
| close | preset off, en_cp on | 120 |
| lock | locked after the set number of cycles with phase_bad clear, lost after the set number flagged in a row | 64 |

A count is plausible inside the register range (4 to 15 by default). No plausible count, or a final band
count below 30 at band 15 or above 34 at band 0, sets cal_fail and stops with preset on and the pump off.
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

The states are idle 0, start 1, trim 2, trim rule 3 and 4, band search 5, close 6, lock 7 and fail 8. A
band override applies in every state, so the trim then runs at that band, and with it set the search is
skipped. A trim_p override skips the trim. Writes to the read-only addresses are ignored.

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

The logic bench (`benches/logic.py`, the `logic` bench of `signoff/pll.toml`) runs the cocotb cases in
`tests/logic/` on Icarus Verilog, with the loop model driving div_clk and phase_bad one reference period
at a time from the codes and enables. Each case counts its failed checks, and a case that stops early
counts as failed. It then runs the reset test, which samples every output bit on every falling ref_clk
edge through a reset from power-up, a calibration, a reset in the trim with phase_bad high, and a
calibration with div_clk stopped, and counts the bits that are X or Z. The bench prints `failures` and
`reset_unknowns`, and exits non-zero when the simulator is missing, a compile fails or no case runs.

| Case | Checks |
|---|---|
| lock at each `tests/cases/params_*.json`, from two start phases | counts, trim code and band against the rules, locked, held for 200 cycles, phase error under 10 ps, lock time |
| right band at 0 and at 15 | the end band is chosen, with no cal_fail, and the loop locks |
| band out of reach, fast and slow | cal_fail, the pump never on, never locked (design review R7) |
| dead trim codes 0 to 9 | window 10 to 15, code 13, lock (design review S1) |
| every trim code dead | cal_fail with the loop open (design review S1) |
| trim counts of 4 and 15, and of 3 and 16 | accepted at each edge of the plausible range, refused outside it (design review C1) |
| pump held off, oscillator 3.2% fast and 1.4% slow | never locked (design review R5 and C2) |
| band override two bands faster while locked | lost set, locked cleared |
| registers | reset values, write masks, read-only addresses, overrides skip the trim and the search, read-back |
| reset in the trim | outputs at reset values at once, registers reset, a full calibration and lock after release |
| rules on exact counts | 13 count patterns of the rules' tests, on which the RTL must choose exactly the rules' code, band and cal_fail |

`tests/cases/params_tt.json`, `params_ss.json` and `params_ff.json` were written by the loop bench at each
corner from its calibration and block benches, and copied unchanged but for a note that names the run.
`tests/cases/loop_tt_settling.csv` and `loop_tt_parameters.json` are the phase error series and the
parameters of the loop bench's whole settling at tt at commit 79b7166, on which the unit tests check that
the fitted model gives that run's step_mismatch_pct and that a pump current or an oscillator gain off by a
factor of 2 gives more than 20%. `tests/cases/params_tt_handwritten.json` is hand-written from the typical-corner figures of the first loop,
with an assumed band step of 150 MHz and a trim window of every code. The model bench runs the lock
sequence with `python -m benches.lock_run PARAMETERS.json`, which prints `lock_time_ns`, from enable to the
later of locked and the model's phase error staying under 10 ps. With every parameter file the locked flag
sets the lock time, 1760 ns, and the phase error settles under 10 ps between 1400 and 1730 ns. Because a
count of a frequency between two integers depends on the phase of div_clk, the search picks band 2 or 3
at ff and band 9 or 10 at ss from the two start phases, and the loop locks in either.

The logic's planted fault, `tests/faults/band_search_no_final_count.patch`, drops the count at the final
band, so the search judges the end-band limits on the last trial band's count and closes 36 cycles early
(design review R7). `signoff run` applies it to a copy of the project and requires the row logic_bench to
fail there. Run by hand in such a copy, the logic bench failed 29 of its 546 checks in 29 of its 36
cases, each where the RTL counted four bands against the rules' five. That run took 84 CPU-seconds.
