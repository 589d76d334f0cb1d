# Benches

| Bench | Corners | What it runs | Rows |
|---|---|---|---|
| vco | tt, ss, ff | every band at five control voltages, the splitter's duty and skew, the band search at vmid | out_low, out_high, band_overlap |
| div | tt, ss, ff | the trim sweep and rule at band 8's vmid frequency, both edges at the chosen code, start-up from a supply ramp | div_low, div_high, div_startup |
| model | tt, ss, ff, and ss at −40 °C and ff at 105 °C and 0.665 V | the calibration and block benches, the model's figures, the lock run of pll_ctrl against the model | jitter, jitter_stretch, bandwidth, phase_margin, lock_time, and at the two crossings bandwidth_slow_cold, phase_margin_slow_cold, bandwidth_fast_hot_low, phase_margin_fast_hot_low |
| loop | tt, ss, ff | the calibration and block benches, then the whole transistor core from its own lock after a 100 ps phase step until it has settled, on vdd behind the package, and then with 5 mVpp at 100 MHz on that supply | lock_typical, lock_corners, power, ref_spur, model_agreement, ripple_jitter, loop_start_error, loop_ten_count, loop_ten_correction, phase_bad_level, vdd_bounce |
| coremc | tt, ff | the calibration, then eight fixed mismatch seeds on bias, pump, PFD, filter, regulator, ring and splitter: their block benches, model figures and static phase offset, and their spur with the behavioural oscillator and dividers; at ff the pump and PFD alone | mismatch_spur, mismatch_bandwidth_low, mismatch_bandwidth_high, mismatch_phase_margin, mismatch_vctrl_low, mismatch_vctrl_high, mismatch_phase_offset, mismatch_phase_bad |
| logic | none | the cocotb cases and the reset test of pll_ctrl | logic_bench, logic_reset |
| divmc | tt | div's trim and edge search on eight fixed mismatch seeds, in four workers | div_mismatch_low, div_mismatch_high |
| drift | tt, ss, ff | band and trim_p chosen at 105 °C and the part at −40 °C, and the reverse (design review S2 and C5) | drift_vctrl_low, drift_vctrl_high, drift_divides, drift_bandwidth_low, drift_bandwidth_high, drift_phase_margin |
| startup | tt, ss, ff | bias and filter from 0 V with preset on, vctrl against vmid at 240 ns, 10 ps steps (design review R6 and V5) | startup_vctrl |
| flow | none | the stock OpenROAD flow on pll_ctrl, then timing at the slow and the fast library alone | route_violations, setup_slow, hold_slow, setup_fast, hold_fast |

The vco and div benches and the block benches of the model are described with their figures in
Bench notes below. The measurements that the benches write are in `pamring/` (measure, oscillator,
divider, extract, start, calibrate), each with tests in `tests/`.

The model and loop benches begin with the same calibration (`pamring/calibrate.py`, `benches/model.py`).
An .op of the static blocks alone (bias, trim DACs, filter, regulator on a resistive load, pump idle,
splitter on a held tap) gives the start of one long free run at band 8, trim_p 8 and vmid, which starts
with uic with the ring kicked on its inner nodes and the divider in one of its four states, and runs
40 ns. Every net at its last time point is the running state (`Calibration.running`). Every later free run
and the whole settling start from it with each net held at its voltage in the operating point, not with
uic, so the devices' inner nodes, which .ic cannot reach, start where their terminals put them. Under uic
they start at 0 V and kicked iref up by 60 to 90 mV, and the reference diode's long mirror took some 8 ns
to bring it back, which moved a free run's output by up to 40 MHz (design failures, "Free runs read fast
after a uic start"). An .op of the running core with its nets free has no good solution, and it converged
only by source stepping at tt and not at all at one point at ff.

Every free run holds bias, trim DACs, filter, regulator, ring and splitter, and on the splitter's outputs
the PHY's first stage and the feedback divider as pll_core places it (cml_div4 at the run's trim codes,
cml2cmos, tspc_div4 and the kit buffer on div_clk), with the reference buffer. The free runs of a bench
are one ngspice run in pipe mode (`spice.PausedRun`) with vctrl held by a source. It starts from the
running state moved to its first band and control voltage, and between runs the bench moves the band and
trim codes and the held vctrl with `alter`. Each run then waits 3 ns (10 ns after the start), and a
nanosecond at a time until vring's mean over a nanosecond moves by less than 0.05 mV, before it is read.
vring rises within 3 ns of a 70 mV step, but falls only as fast as the ring draws the regulator's 150 pF
down, about 17 mV/ns at tt. The steps follow the logic's order, so band 8 runs at the preset trim_p for
the trim, and the band search and lock voltage at the chosen trim_p.

| Step | Runs | Result |
|---|---|---|
| band 8 | one free run at vmid with the preset trim_p 8 | band 8's vmid frequency and the tap's swing and edges |
| trim | 3 to 9 runs of the divider chain at band 8's vmid frequency, driven by the tap's own swing and edges, searching the working window outward from trim_p 8 (the div bench runs all 16 codes and holds the search to them, row div_trim_search) | trim_p and its working window, by `rules.trim_code` |
| band search | one free run at vmid and the chosen trim_p for each band that the logic's search visits, read over 20 periods of a 4 GHz output once vring has settled, at the whole settling's 1.5 ps steps | the band, by `rules.band_search` on the counts that the measured frequencies give |
| lock voltage | regula falsi at the chosen band and trim_p, from vmid and one end of the control window, until a run lies within 5 MHz of 6.4 GHz (or its bracket within 0.05 mV), each step 20 periods of a 6.08 GHz output long, and the last step run on in the same paused run until it holds four div_clk periods after the first edge | lock vctrl, the points of the band's tuning, and the lock point's division, first div_clk edge and reference buffer delay |
| gain at the lock | two free runs at the lock's vctrl less and plus 5 mV (`Calibration.lock_tuning`) | the locking band's tuning about the lock as the parabola through the three runs (`extract.lock_curve`), with the band's other runs more than 10 mV away, so the gain at the lock is the parabola's slope whatever search found the lock |
| tuning surface | none | the locking band's curve, and every other band's frequency at vmid from a period fitted linearly in the band code over the runs at the chosen trim_p, with the locking band's relative gain |
| block benches | pump, regulator with the ring's load, loop filter impedance at vctrl, divider delay, PFD overlap, window and phase_bad level, and (model bench only) the noise sources, the ring's impulse sensitivity and the edge jitter of the divider path and the PFD | the model's parameters |

The model bench then prints the loop model's figures at the chosen band and lock voltage and runs the
cases of `pll_ctrl` that the corner changes in Icarus against the model with that corner's parameters
(`benches/lock_run.py`): the calibration and lock from four start phases and the pump held off either side
of the searched band. It prints the lock run's figures, with `lock_time_ns` the longest of the four, and
`lock_failures` for the row lock_cases. The pump is measured at every icp code, and the model carries all
four. It writes `parameters.json` and `phase_noise.csv` into its run folder.

Beside the rows' figures the model bench prints the total output phase noise at 10 kHz, 100 kHz, 1 MHz and
10 MHz (`phase_noise_10khz_dbc_hz` and so on, on the 200 points a decade of `jitter_by_source`, which hold
these offsets), the peaking of the edge model's jitter transfer (`peaking_db`), and the pump's up less dn
current at icp code 1 as a percent of their mean at 0.35 V, 0.50 V and the lock voltage
(`pump_mismatch_low_pct`, `pump_mismatch_high_pct`, `pump_mismatch_lock_pct`). The pump testbench measures
both ends of the control window, so no point is extrapolated. The datasheet's tables read these figures.

The model's R, C1 and C2 are fitted to the impedance at vctrl of an .ac run of `pll_filter` at the lock
voltage, with the pump enabled and idle, the regulator on the ring's load and the wire load, so they
follow the netlist (`blocks.loop_filter`, `extract.filter_network`). In the model bench runs at commit
5b65161 the fitted C2 came out 4.5, 3.9 and 5.2 fF above the netlist's capacitor at tt, ss and ff, and the
bandwidth, phase margin and jitter moved by at most 0.03 MHz, 0.07° and 0.001 ps against the CI run at
9364c49. With R1 halved in a copy of the tree, the model bench at tt gave a bandwidth of 9.19 MHz and a
phase margin of 53.7° from the model, against 15.13 MHz and 66.7°. The figures are in Bench notes below (Block benches of the loop model, Loop filter).

The loop bench goes on from the same calibration, and settles a phase step on the whole transistor core
(`pll_core`) from the loop's own lock. A 12 ns free run at the calibration's band, trim_p and lock voltage,
started from the running state, gives every net of the oscillator, regulator, splitter and divider chain
(with the divider's bias nets and clock feeds at their clocked levels), the pump's nets come from its
operating point, and the PFD's from a 0.4 ns run of the PFD alone that leaves dn set with the reference
low. The whole core starts from those nets held in its operating point, on vdd behind the package path
(0.1 Ω and 100 pH from an ideal source, with pll_decap on the die side), with the reference held low and
the pump off. ngspice runs in pipe mode and pauses every two reference cycles from cycle 4, and the pump
stays off until the div_clk period has moved by less than 0.2 ps a cycle over four periods
(`loop.pump_off`). start_error_mhz is read from those four periods and start_drift_ps_per_cycle is their
drift. The bench then starts the reference with its edges 100 ps after the coming div_clk edges at the
PFD, extrapolated from the settled period, and the pump two and a half cycles after the first reference edge
(`loop.closing_times`, through `alter` of the paused sources), so the first error of the series is the
100 ps step. The run goes on with fixed steps of 1.5 ps, pausing every four reference cycles from cycle
40, and stops once every error of the last 32 cycles is under the rows' 10 ps and each of the last eight
is within 5 ps (`loop.settled_enough`). A part that has not settled after 200 cycles (`SETTLING_CAP`) fails
the bench. A pause adds time points at the pause and leaves the waves of one run (`tests/test_spice.py`).

The same run then goes on with 5 mVpp at 100 MHz on the ideal source, which starts with phase 0 at the
pause where the rule held. The bench skips 100 ns and reads clk_out's rising edges over the next three
ripple periods. Each edge less its place on a grid at the edges' own mean period is fitted with a
quadratic trend and the 100 MHz tone with its second and third harmonics, and ripple_jitter_pp_ps is the
peak-to-peak of the fitted tones over one period (`measure.tone_jitter_pp`). From its own lock the loop
still moves by about 3 ps over the 52 cycles after the rule holds, and the trend takes that out. The
model (`model.step_response`) starts at the control voltage where its tuning gives the transistors'
pump-off frequency, with the transistors' first error, and is compared over every cycle of the settling.

| Figure | Cycles | Measure |
|---|---|---|
| settled_error_ps (rows lock_typical, lock_corners) | last 8 | largest \|error\| |
| ten_count, ten_correction_pct (rows loop_ten_count, loop_ten_correction) | first 10 | div_clk edges, and how far the error moved toward zero as a share of the first error |
| step_mismatch_pct (row model_agreement) | every cycle | largest difference from `model.step_response` started at the lock voltage with the transistors' first error, over the 100 ps step |
| spur_dbc (row ref_spur), power_mw (row power), phase_bad_max_v (row phase_bad_level), vdd_bounce_mvpp (row vdd_bounce) | last 32 | `measure.spur_dbc` on the clk_out edges, the mean supply power, the highest level of phase_bad, the peak-to-peak of the die-side vdd |
| ripple_jitter_pp_ps (row ripple_jitter) | 100 ns after the ripple starts, for 30 ns | peak-to-peak of the fitted 100 MHz tone and its harmonics in clk_out's edges |
| start_error_mhz (row loop_start_error), start_drift_ps_per_cycle | last four pump-off periods | output frequency less 6.4 GHz, and the periods' drift |
| flagged_cycles, model_flagged_cycles | every cycle | cycles with phase_bad high at the next reference edge, where pll_ctrl samples it, and the cycles that the edge model flags from the same state, each with its last flagged cycle |
| settled_cycle | every cycle | the cycle after which \|error\| stays under 2 ps (the last cycle if it never does) |

The 32 cycles of the spur, power, phase_bad and supply bounce are the last 32 of the settling, which the
stopping rule holds under 10 ps, and they end where the ripple starts.

The whole settling before and after the start from the loop's own lock, each from one `signoff sim
signoff/pll.toml loop --corner C` on the schematic: before at commit 8c07f5d, after at commit 238287b, the
corners side by side on this machine's eight cores.

| Loop bench, whole settling | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| band, trim_p | 8, 8 | 8, 8 | 10, 8 | 10, 8 | 4, 8 | 4, 8 |
| lock vctrl from the search (V) | 0.4347 | 0.4369 | 0.4206 | 0.4229 | 0.4402 | 0.4418 |
| gain at the lock point (GHz/V) | 14.52 | 15.41 | 14.14 | 14.46 | 17.77 | 17.46 |
| start_error_mhz | 0.49 | 0.12 | 2.94 | 0.20 | 3.23 | 4.40 |
| start_drift_ps_per_cycle | | 0.04 | | 0.10 | | 0.01 |
| initial_error_ps | −69.2 | −100.9 | −91.7 | −101.3 | −80.7 | −105.5 |
| overshoot_ps, overshoot_cycle | 57.1, 15 | 13.6, 20 | 67.1, 18 | 10.1, 20 | 35.5, 14 | 11.8, 18 |
| flagged cycles, transistors | 29 (last 34) | 1 to 5 | 26 (last 33) | 1 to 4 | 20 (last 25) | 1 to 6 |
| flagged cycles, model | 21 (last 28) | 1 to 5 | 14 (last 24) | 1 to 5 | 18 (last 23) | 1 to 5 |
| closed_cycles (where the rule stopped) | 120 | 80 | 140 | 64 | 76 | 60 |
| settled_error_ps | 4.89 | 4.82 | 4.75 | 4.73 | 4.22 | 3.90 |
| step_mismatch_pct | 10.0 | 4.3 | 10.8 | 4.7 | 2.1 | 3.5 |
| spur_dbc | −62.8 | −63.1 | −68.8 | −69.2 | −53.1 | −53.9 |
| phase_bad_max_v | 0.0020 | 0.0020 | 0.0015 | 0.0015 | 0.0028 | 0.0027 |
| power_mw | 1.757 | 1.757 | 1.516 | 1.516 | 2.186 | 2.185 |
| ripple_jitter_pp_ps | | 0.625 | | 0.710 | | 0.437 |
| vdd_bounce_mvpp | | 1.94 | | 1.52 | | 2.28 |
| transistor_cpu_s | 817 | 859 | 915 | 752 | 556 | 785 |
| bench_cpu_s | 974 | 1112 | 1073 | 1021 | 722 | 1059 |

In the clean-clone CI run at commit 238287b the div_clk periods before the pump started were, from the
first, 2498.5, 2499.6, 2499.8 and then 2499.9 to 2500.0 ps at tt, 2498.6 to 2500.0 ps at ss and 2497.6 to
2498.3 ps at ff (the 4.4 MHz of the search's residual), each last pump-off period moving by less than
0.02 ps. The period in which the reference starts lengthened by 0.3, 0.1 and 0.6 ps as the PFD began to
switch, and the first reference edges reached the PFD 101.3, 101.5 and 101.2 ps after their div_clk
edges, so each series starts on the 100 ps step from the lock.

Before, the settling was a phase step and a frequency step together: the free runs that found the lock
voltage read about 25 MHz fast while the bias returned from the uic kick, so the closed deck started slow
and its tail fell through the filter's zero (R C1 of 86 ns at tt). After, the overshoot of 10 to 14% is
the loop's own (the linear loop of the same parameters gives 11.7%), only the cycles of the step are
flagged, and the rule stops 16 to 76 cycles earlier. The after-column's CPU holds the ripple's 52 cycles
as well, so the loop bench with the supply ripple costs about what the loop bench alone did, and the ripple
bench's 655, 626 and 699 CPU-seconds are gone. The model now differs from the transistors by 3.5 to 4.7%.
On the way there two parameters were found to differ, both in the calibration and not in the model. With
3 ns of wait after each move of the held vctrl, the lock search read one point while vring still fell, and
the band's quadratic gave 13.3 GHz/V at tt and 12.9 at ss, with the model 10.4 and 12.8% slower than the
transistors. The free runs now wait for vring. At ff the start ran 4.4 MHz fast inside the search's 5 MHz,
and the model started at its own lock led by 6.8 ps. It now starts at the transistors' pump-off frequency
(design failures, "Lock search read a point while vring fell" and "Start 4.4 MHz fast at ff").

`make lock` runs the loop bench at tt and draws `doc/lock_tt.png` from its `phase_error.csv`.

The coremc bench (row mismatch_spur and the other mismatch rows of the core) runs the same calibration and
then eight mismatch seeds, each with its own block benches and a spur run on a deck with the behavioural
oscillator and dividers. Its section below gives its steps and figures.


## Bench notes

The benches of `signoff/pll.toml` run at tt, ss and ff unless they say otherwise. Every figure here
is from the schematic, and names its bench and corner.

### vco bench

The vco bench (`benches/vco.py`, a command bench of `signoff/pll.toml`) runs the bias, the regulator, the
ring and the splitter open loop at every corner, with its free runs in `pamring/oscillator.py`. vctrl comes
from a source through the filter's 3.3 kΩ, with C2 on vctrl. The splitter is driven by the ring's own tap,
and each of its outputs drives a kit inverter, 20 fF and one clock input of cml_div4, biased by div_bias
at the preset trim codes (trim_n 8, trim_p 8) as in pll_core. Its division is not judged here. Every band
runs at vctrl 0.35, 0.3875, 0.425, 0.4625 and 0.50 V, one deck a point. Each run starts with uic as Start of
the divider decks below describes, with the static blocks at an .op of bias, trim DACs, the regulator on
130 Ω and the splitter with tap held at 0.486 of vctrl, the ring kicked on its inner nodes and the divider
in one of its four states. It is measured over the four whole periods that follow 1 ns of settling. The
step is at most a fiftieth of the fastest period that the run expects, and where a clock falls outside the
range that its runs were sized for, every point of the band is run again once. The band search of the logic (`pamring/rules.py`) then runs at vmid, which comes from an .op
of pll_bias, with one free run for each band that it visits.

| Figure | Meaning |
|---|---|
| f_low_ghz, f_high_ghz | lowest and highest output frequency over the bands and the control window |
| overlap_min_pct | smallest overlap of adjacent bands whose junction lies within 5.2–6.8 GHz, as a share of the wider of the two bands' spans |
| search_band, search_count | band that the band search picks at vmid, and the final 32-cycle count there |
| lock_vctrl_v, gain_ghz_per_v | control voltage for 6.4 GHz at that band, and the tuning gain there |
| duty_low_pct, duty_high_pct | duty of clk at that band, at vctrl 0.35 and 0.50 V |
| skew_low_ps, skew_high_ps | clkb crossing less clk crossing at that band, at vctrl 0.35 and 0.50 V |
| core_power_mw | power of ring and regulator from vdd at that band and vmid |

Every point goes into `tuning.csv` (band, vctrl, vring, f_hz, duty, skew, core_power_w) in the run folder.
`make tuning` runs the bench at the three corners and plots their curves into `doc/tuning.png`.

| Corner | vmid | Band | vctrl at 6.4 GHz | Gain | Duty | Skew | Ring and regulator | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0.424 V | 8 | 0.413 V | 16.1 GHz/V | 49.9, 50.3% | 1.27, 1.19 ps | 0.91 mW | 156 s |
| ss | 0.414 V | 10 | 0.413 V | 13.1 GHz/V | 49.4, 50.7% | 1.79, 1.67 ps | 0.88 mW | 138 s |
| ff | 0.430 V | 3 | 0.425 V | 18.1 GHz/V | 50.2, 50.1% | 0.98, 0.97 ps | 1.12 mW | 170 s |

Duty and skew are given at vctrl 0.35 and 0.50 V. CPU is the bench's ngspice time on one thread, from one
run of the three corners with the commands of `make tuning`. An earlier run of the same decks on a busier
machine took 194, 176 and 228 s. Runs of 10 ns show how far the short window reads from the settled
oscillator. At band 8, vctrl 0.425 V and tt the bench reads 6.5847 GHz and 50.13% duty, against 6.5795 GHz
and 50.54% after 8 ns. At band 3, vctrl 0.425 V and ff it reads 6.3984 GHz against 6.3983 GHz.

The divider's back end (cml2cmos, tspc_div4 and the div_clk buffer) is left out of the bench. Three runs
of the whole bench at tt, with the cells and header of signoff's tt deck on a machine with a load near 8,
held each splitter output's divider load as 1.25 fF (the earlier bench, from the charge that cml_div4 at
trim 8/8 draws on one clock edge at tt), as cml_div4 with div_bias, and as cml_div4 with its back end:

| Divider load | f_low_ghz | f_high_ghz | overlap_min_pct | lock_vctrl_v | gain_ghz_per_v | CPU |
|---|---|---|---|---|---|---|
| 1.25 fF | 3.1522 | 10.632 | 79.59 | 0.41310 | 17.240 | 176 s |
| cml_div4 | 3.1522 | 10.632 | 79.59 | 0.41310 | 17.240 | 273 s |
| cml_div4 and back end | 3.1522 | 10.632 | 79.58 | 0.41310 | 17.241 | 427 s |

Over the 80 points of `tuning.csv` cml_div4 alone read −0.55 to +0.05 MHz from the whole chain, and the
1.25 fF −0.24 to +0.44 MHz. The back end cost 155 CPU-seconds for no shift above 0.6 MHz, so the bench
holds cml_div4 alone. The first run is `signoff sim` at commit 849f8ad. The other two ran
`benches/vco.py` outside signoff with the same header and cells, at commit 2ed7758 and with the back end
added to `DIVIDER` there.
`signoff sim signoff/pll.toml vco --corner tt`, which runs tt and its crossing at 105 °C and 0.665 V side
by side, took 176 and 152 CPU-seconds at commit 849f8ad with 1.25 fF, and 339 and 309 at commit a8536f4
with cml_div4. Skew moved by 0.010 to 0.013 ps and duty by up to 0.006 points, and no other figure by
more than one in the last digit printed. The bench's time-out is 15 minutes of wall time, to leave room
for a loaded machine.

![Tuning curves of every band at tt, ss and ff, from the vco bench of the CI run at commit b85823c](tuning.png)

### div bench

The div bench (`benches/div.py`, a command bench of `signoff/pll.toml`) runs at every corner. It takes
vmid from an operating point of pll_bias, then runs bias, regulator, ring (band 8) and splitter with vctrl
held at vmid for 6.5 ns. Band 8's output frequency is taken from the edges after 1.5 ns, and the tap's swing
and 10-90% edge times from the same window.

Every later run holds the divider chain alone, as it is placed in pll_core: the splitter, its outputs
loaded by a kit inverter and 20 fF each, cml_div4 with div_bias, cml2cmos, tspc_div4 and the kit buffer
on div_clk, with pll_bias for their bias. The splitter's input is a trapezoid with the tap's levels and
edges, through 175 Ω/rscale like a ring stage, and it starts at mid-swing so that the coupling capacitor
starts at its running mean. The trapezoid is a B source of time, `pwl(time - T*floor(time/T), ...)`, which
sets no breakpoints. Every run starts with uic from a stated state (Start of the divider decks). Steps are
50 a cycle, and never longer than 4 ps.

| Step | Runs | What is measured |
|---|---|---|
| trim | 1 | trim_p steps from 0 to 15 at trim_n 8, at band 8's vmid frequency, with 20 ps edges. Each code has its own window of 36 input cycles, which starts 32 cycles after time zero for code 0 and 2 cycles after the step for the others, and ends where the next code is stepped in. The div_clk edges in the window give the count over 10 reference cycles (0 when div_clk stops), and the counts give the code and window that the logic's rule in `pamring/rules.py` picks. |
| f_min | 1 to 6 at the chosen code | bisection between band 8's vmid frequency and 2.5 GHz. The far end is run first. When it divides, the figure is that end and the bench says so. Otherwise the figure is the frequency nearest the edge that divided. |
| f_max | 2 to 6 at the chosen code | bisection between band 8's vmid frequency and 24 GHz, as for f_min, except that the first middle is run ahead of the far end, and the far end only where the middle divides |
| start-up | 1 | the supply, iref and the trim codes ramp from 0 in 1 ns, the run starts with uic from 0 V on every net but the tap, which starts at its source's level, the tap-level input runs from time zero, and the run holds 480 input cycles after the ramp. startup_cycles counts input cycles from time zero to the div4 edge from which every period is 4 input cycles to the end (at least 12 periods). |

A frequency or a code divides when every CML output period in its window is 4 input periods and every
div_clk period 16, within 3% and 2%. The window must hold at least 8 CML periods and one div_clk period in
the trim, and 12 and two in an edge run. An edge run holds 88 input cycles and is judged from cycle 32. Both bisections assume a single edge on each side, and no
frequency between the ends is run unless the bisection picks it. With a single edge, a first middle that
fails means that the far end fails too, so f_max is the figure that the search from the far end would give.
Where the far end divides while the middle fails, f_max is the lower of the two. The lower search runs its
far end first because 2.5 GHz divides at every corner, which ends it in one run.

A corner where no trim code is accepted, where the chosen code does not divide, or where div4 does not
start within the run fails the bench. The chain runs and the trim sweep are in `pamring/divider.py`, with
tests in `tests/test_divider.py`, so that the model and loop benches can call the same sweep. Those benches
keep the repeated PWL source and steps of at most 3 ps.

The start-up limit comes from the logic's start step. It holds preset for 96 reference cycles (240 ns)
before the trim counts div_clk, and band 8 runs at 5.12 GHz or more at vmid at every corner, so the step
holds at least 1228 input cycles. One div_clk period (16 cycles) is left for the TSPC stages, and the
project row holds startup_cycles to 1200. The start-up run holds 480 input cycles after the ramp, so a
divider that starts later than that fails the bench even where the row would allow it. The bias's long
mirrors take about 25 ns to start at ss, and 160 cycles no longer held the start there.

#### Trim sweep in one run

The logic steps trim_p while the divider runs, and waits 3 reference cycles after each step before it
counts, so the bench steps the codes in one run as well. This saves fifteen operating points and the
settling from the initial conditions. After a step from code 0 to 15 at tt, vb_p settled to 1 mV within
half an input cycle and the CML periods stayed within 0.5% of 4 input cycles, so 2 input cycles of
settling are kept after each step. Every one of the 16 codes is run, and each count and division comes from
that code's own window of two div_clk periods and nine CML periods. Note that a code which stops the divider
hands a stopped divider to the next code, as it would in the logic. The runs for each code that the bench
made before started every code from the same initial state.

#### Source and steps

Every printed figure was compared at each corner between the bench as it was (commit 64e7a4f: a run for
each code, the repeated PWL source, steps of at most 3 ps) and the bench as it is (commit 8a3bbe4). vmid,
band 8's frequency, the tap's levels and edges, the sixteen counts, trim_code, the window, the search's code
and runs, search_agrees, f_min_ghz, f_max_ghz and startup_cycles are equal at tt, ss and ff, and only
edge_runs moves (see the table). In single runs of the trim_p 0 chain at tt and 3 ps, the B source moved
the CML and div_clk edges by less than 0.01 input cycle against the PWL source and took 2579 steps against
3269. At 2.5 GHz, a run at 4 ps moved them by less than 0.01 cycle against the run at 3 ps. Steps of 5 ps
at ff and 8 ps at tt stopped the 2.5 GHz run (see the design failures), so 4 ps is the limit. It leaves 50
steps a cycle at band 8's vmid frequency at every corner (3.21, 3.54 and 2.68 ps).

| Figure | tt | ss | ff |
|---|---|---|---|
| vmid (V) | 0.4246 | 0.4260 | 0.4305 |
| band 8 at vmid (GHz) | 6.224 | 5.648 | 7.453 |
| tap low, high (V) | 0.048, 0.375 | 0.070, 0.352 | 0.036, 0.393 |
| tap rise, fall, 10-90% (ps) | 52.4, 50.2 | 58.3, 55.5 | 43.0, 41.5 |
| count at every trim_p code | 9 | 8 | 11 |
| trim_code, window | 8, 0-15 | 8, 0-15 | 8, 0-15 |
| search code, runs, agrees | 8, 3, 1 | 8, 3, 1 | 8, 3, 1 |
| f_min_ghz | 2.5 (end divides) | 2.5 (end divides) | 2.5 (end divides) |
| f_max_ghz | 22.889 | 14.251 | 24 (end divides) |
| startup_cycles | 42 | 81 | 38 |
| edge runs, before and after | 7, 7 | 7, 6 | 2, 3 |
| CPU of the trim, edge and start-up runs (s), before | 234.8, 164.1, 51.0 | 317.5, 194.2, 48.5 | 206.5, 51.2, 43.0 |
| CPU of the bench (s), before | 476.1 | 583.8 | 322.0 |
| CPU of the trim, edge and start-up runs (s), after | 133.3, 104.7, 34.8 | 127.4, 98.5, 31.4 | 119.0, 51.5, 29.5 |
| CPU of the bench (s), after | 293.1 | 276.7 | 219.5 |

The runs in the table are `signoff sim` of one corner each, two side by side on the shared machine of 8
cores at a load average of 5 to 9, and each pair ran under the same load: before and after at ff together,
before at tt and ss together, and after at tt and ss together. Times move by up to 40% with the load. On a
lighter load, the bench took 387.7 s at tt before (212.7 s in the trim runs), and 251.6 s at commit 2d4d682,
which still settled 4 input cycles after each step and ran the far end of the upper search first. The bench
stayed above its 4 CPU-minutes at tt and ss in those runs; in the CI run at commit 8ac9739 it took 195, 198 and 162 CPU-seconds. Nearly all that is left is BSIM-CMG device
loads at 50 steps a cycle: the sweep's 638 input cycles, of which 576 lie in the counted windows, up to
seven edge runs of 88 input cycles, of which the one at 2.5 GHz takes 100 steps a cycle, and the start-up
run's 160 cycles after the ramp.

Single runs outside the bench at trim_p 8 divided at 1.5 GHz at tt and ss, so the lower edge lies well
below the search's lower end. The divider starts from the supply ramp at every corner with the 0.2 fF start
capacitor of cml_div4 as it is. With a 20 ns ramp at ss, run once outside the bench, div4 divided for good
from input cycle 105, before the ramp had ended (114 cycles).

Junction areas were tried once at tt, in a copy of the netlists that is not kept. The output devices of
the latch (N2a, N2b, N3a, N3b) and of the splitter (the four output drivers) took adeo and aseo of 27 nm by
27 nm per fin and pdeo and pseo of 54 nm per fin. The upper edge at trim_p 8, bisected to 17 MHz from the
bench's last bracket, lay between 23.353 and 23.370 GHz with and without them, and both divided at the
bench's lower end of 2.5 GHz. Neither figure moved by 1%. The kit's model cards carry no junction
parameters, so these areas meet BSIM-CMG's small default junction capacitance.

### divmc bench

The divmc bench (`benches/divmc.py`, a command bench of `signoff/pll.toml`) repeats the div bench's trim
and edge search at tt on eight parts with threshold mismatch, for the rows div_mismatch_low and
div_mismatch_high. The calibration has no mismatch. vmid comes from an operating point of pll_bias, and band
8's frequency and tap shape from a free run at vmid, as in the div bench. Every part then runs the divider
chain of the div bench with mismatch on every device of the splitter, div_bias, the four latches of
cml_div4, cml2cmos, both tspc_div2 stages and the kit buffer on div_clk (100 devices). pll_bias and the
phy's load inverters carry none.

Mismatch comes from `pamring/mismatch.py`. Each device takes delvtrand with a sigma of 12 mV / sqrt(nfin),
drawn from the seed and the device's instance path (for example xdiv.x3.n2a), so the four latches draw
independently and every run of one seed holds the same part. The subcircuits above each such device are
copied once for every instance, because a value written inside a .subckt would repeat in each instance.
The seeds are 1 to 8 (`mismatch.SEEDS`). A positive delvtrand lowers the threshold of both polarities on
this kit: at a 0.45 V gate, 20 mV raised the current of a 10-fin nmos_lvt by 13.3% and of a 10-fin
pmos_lvt by 15.1% in one operating point at tt.

| Step | Runs for each seed | What is measured |
|---|---|---|
| trim | 3 to 9, or 16 where the centre code's count is not plausible | the centre search of `pamring/rules.py` at band 8's vmid frequency, trim_n 8 |
| division at the chosen code | 0 or 1 | the trim run of that code, or one edge run where the search did not visit it |
| f_min | up to 6 | bisection toward 2.5 GHz, as in the div bench |
| f_max | up to 3 | bisection toward 24 GHz, which cuts the div bench's 6 runs to hold the bench's CPU budget. The figure is the highest input seen to divide, so it is a coarser lower bound of the edge. |

The seeds run in four worker processes, each of which runs its ngspice runs one at a time on one thread,
in a folder of its own (seed_1 to seed_8). A seed where no code is accepted, where the chosen code does
not divide, or where a run fails is printed as a miss. It counts as 24 GHz for f_min and 2.5 GHz for f_max,
so it fails both rows, and a failed run also makes the bench exit non-zero. The worst edges over the seeds
are the figures, with the first seed that gives each. bench_cpu_s is the CPU time of the bench's own
process, its workers and every ngspice run, from the resource usage of the waited-for children.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| counts at codes 0, 8, 15 | 10 | 10 | 10 | 10 | 10 | 10 | 10 | 10 |
| trim_p, window | 8, 0-15 | 8, 0-15 | 8, 0-15 | 8, 0-15 | 8, 0-15 | 8, 0-15 | 8, 0-15 | 8, 0-15 |
| f_min (GHz) | 2.5 | 2.5 | 2.5 | 2.5 | 2.5 | 2.5 | 2.5 | 2.5 |
| f_max (GHz) | 19.65 | 19.65 | 19.65 | 19.65 | 19.65 | 19.65 | 19.65 | 19.65 |
| CPU (s) | 143 | 126 | 119 | 132 | 125 | 121 | 111 | 108 |

The table is from one `signoff sim` of the bench at tt, with two workers in place of four. vmid was
0.4246 V and band 8 ran at 6.588 GHz. Every seed divided at the lower end of 2.5 GHz, so f_min_ghz is 2.5
(end divides). Every seed failed at 24 GHz and divided at 15.29 and 19.65 GHz, so f_max_ghz is 19.65 GHz,
a lower bound of each seed's edge, against 22.91 GHz for the part without mismatch in the div bench. The
bench took 1009 CPU-seconds (23 s of calibration and 983 s for the seeds), and 9 minutes of wall time with
two workers.

The first run, with four workers and runs 4 input cycles shorter, took 910 CPU-seconds and 6.2 minutes
of wall time on a shared machine with a load near 10. Its seed 1 read f_max 10.94 GHz through an end-of-run
artefact of the division check, which the failure notes describe. A design-time run of seeds 1 and 2 with
the div bench's 6 runs of the upper edge took about 200 CPU-seconds a seed, which would put the bench near
27 CPU-minutes.

### Start of the divider decks

A loop of four transparent dynamic CML latches has no well-posed operating point, so every transient deck
that holds cml_div4 starts with uic from a stated state and not from a transient operating point. These are
the divider chain runs of `pamring/divider.py` (the trim sweep, the trim search of the model, loop, ripple,
drift and divmc benches, the edge runs and the drift bench's check at the held code), the divider delay deck
(`blocks.divider_delay`), the vco bench's free runs (`pamring/oscillator.py`) and the div bench's start-up
run. The calibration's free runs and the loop bench already started this way (`pamring/calibrate.py`).

| Part | Start |
|---|---|
| static parts | an .op of the deck's static parts: pll_bias, div_bias at the run's first codes, the splitter with tap held at the middle of its swing (0.486 of vctrl in the vco bench) and its PHY loads, and cml2cmos with i, ib, q and qb held in the divider's state; the vco bench adds the regulator on 130 Ω |
| nets that sources hold | the supplies, the enables, every code bit at its level at time zero, tap and its source at the middle of the swing, vctrl and its source |
| divider | i, mid2 and qb at vdd, ib, mid2b and q at vdd less 0.35 V, mid4 low and mid4b high, the four clock feeds at vb_n and vb_p of the .op |
| TSPC stages and kit buffer on div_clk, latch tails, ring | 0 V, with the ring kicked on its inner nodes as before |
| start-up run of the div bench | 0 V on every net but the tap and its source, which start at the source's level, with the supply ramp |

The internal nodes of the BSIM-CMG devices cannot be reached by .ic and start at 0 V, so the first steps
of a uic run kick the static nets. At tt, 0.735 V and 105 °C the splitter's input moved 70 mV, iref 0.1 V
and the bias's enable node 0.65 V, and the splitter's duty and the bias's long mirrors took more than 7 ns
to return. Each stored voltage is therefore moved against that kick: four uic runs of the static deck alone,
0.5 ps each at 0.1 ps steps, each move every stored voltage by the difference between the run's end and the
operating point, within one supply of the rails (`start.kicked_start`). pbias, on the 200-fin diode, still
starts about 70 mV high and returns within about 3 ns. The divider's latches also slip up to four times
within 28 input cycles of the start near the upper edge, so every chain run is judged from two div_clk
periods (32 input cycles) on, against half a period before.

Each changed bench was run with `signoff sim signoff/pll.toml BENCH --corner C` at commit 00d1211 (before,
transient operating point) and at commit 951a35d (after), one corner a run, three side by side, on the
schematic.

| Figure | Resolution | tt before, after | ss before, after | ff before, after | Largest move |
|---|---|---|---|---|---|
| div: count at every trim_p code | 1 count | 9, 9 | 8, 8 | 12, 12 | 0 |
| div: trim_code, window, search code and runs, agrees | 1 code | 8, 0-15, 8, 3, 1 (both) | the same | the same | 0 |
| div: f_min_ghz | the far end | 2.5, 2.5 | 2.5, 2.5 | 2.5, 2.5 | 0 |
| div: f_max_ghz | last bracket 0.55, 0.58 GHz, far end at ff | 22.896, 22.896 | 14.153, 14.153 | 24, 24 | 0 |
| div: edge_runs | 1 run | 7, 7 | 6, 6 | 3, 3 | 0 |
| div: startup_cycles | 1 cycle | 110, 110 | 147, 147 | 115, 115 | 0 |
| model: trim counts at the searched codes 0, 8, 15, trim_p, window | 1 count | 9, 9 | 8, 8 | 12, 12 | 0 |
| model: divider_delay_ps | 1 ps step | 77.04, 77.27 | 105.75, 106.44 | 56.85, 56.89 | +0.69 ps |
| model: edge_jitter_fs | none | 466.1, 472.3 | 663.5, 672.6 | 344.9, 345.4 | +9.1 fs (1.4%) |
| model: bandwidth_mhz, phase_margin_deg, jitter_rms_ps, lock_time_ns | row limits | 16.203, 66.37, 1.644, 1625 (both) | 15.49, 64.30, 2.348, 1682.5 (both) | 16.93, 65.11, 1.219, 1575 (both) | under 0.001 |
| vco: f_low_ghz | 5.2 GHz row | 3.1519, 3.1468 | 2.7660, 2.7564 | 3.8221, 3.8129 | −0.35% |
| vco: f_high_ghz | 6.8 GHz row | 10.632, 10.632 | 9.4995, 9.4584 | 11.885, 11.878 | −0.43% |
| vco: overlap_min_pct | 20% row | 79.59, 79.52 | 73.85, 73.37 | 85.84, 85.78 | −0.47 points |
| vco: f_low_ghz at 105 °C and 0.665 V | 5.2 GHz row | 3.6993, 3.6867 | 2.7660, 2.7564 | 4.9547, 4.9336 | −0.021 GHz |
| vco: search_band, search_count | 1 count | 8, 31 (both) | 10, 30 (both) | 4, 32 (both) | 0 |
| vco: lock_vctrl_v | 0.5 mV, the lock search's tolerance | 0.43657, 0.43679 | 0.42175, 0.42307 | 0.44167, 0.44250 | +1.3 mV |
| vco: gain_ghz_per_v | none | 15.084, 15.057 | 14.250, 14.070 | 17.102, 17.062 | −1.3% |
| vco: duty_low_pct, duty_high_pct | none | 49.85, 50.00; 50.24, 50.41 | 49.24, 49.42; 50.66, 50.88 | 50.15, 50.32; 50.02, 50.29 | +0.27 points |
| vco: core_power_mw | none | 0.944, 0.788 | 0.869, 0.913 | 1.241, 1.161 | −16.5% |

Every row of the three benches holds at every corner before and after. The vco bench's lock voltage moves by
more than the lock search's tolerance at ss, and its core power by up to 16.5%, because vring now starts from
the regulator's operating point on 130 Ω instead of 4 mV above vctrl, and its 150 pF settle into the
measured periods. Neither is a row. The div bench took 191, 188 and 148 CPU-seconds before and 226, 214 and
190 after, mostly in the longer edge runs; the model bench took 241, 266 and 218 before and 275, 307 and
279 after, and the vco bench 147, 129 and 147 before and 153, 124 and 180 after.

### Calibration free runs

The paragraphs and tables of this section before Steps describe the free runs as separate decks started
with uic, from commits before 9d5cff6, and are kept for their figures. The free runs are now one paused
run from the running state, as the bench table at the top describes. In the loop bench at commit 238287b
band 8 read 6.2910, 5.4400 and 7.8184 GHz at vmid at tt, ss and ff, against 6.3318, 5.4639 and 7.8587 GHz
at commit 8c07f5d, where the kick of the uic start made each run read fast.

The free runs of the calibration (`pamring/calibrate.py`), which the model, loop, drift and ripple benches
share, hold pll_bias, div_bias, the filter, the regulator, the ring and the splitter, and on the splitter's
outputs the PHY's first stage and the feedback divider as pll_core places it: cml_div4, cml2cmos,
tspc_div4, the kit buffer on div_clk with 1 fF for the PFD's input, and the reference buffer, with
pll_core's wire load on ref and div_clk. Band 8 at vmid runs at the preset trim_p 8, and the band search
and the lock voltage at the trim_p that the trim search chose, as the logic orders them. A run is kept
for its band, trim_p and control voltage.

The output frequency is read from clk_out after 1.5 ns whether or not the divider divides, because the
band search can visit bands outside the divider's range of about 2.5 to 14 GHz. Each run also gives the
first div_clk edge after 0.2 ns and the reference buffer's delay. Division is judged on the div_clk edges
after the first, which may come from the divider's start, and only in a run that holds four of them. The
band search's runs (20 periods of a 4 GHz output) hold fewer below about 12 GHz, and a run that does not
divide is recorded there, never refused. The lock search's steps last 13.9 ns, four div_clk periods after the first edge at 0.95 of 6.4 GHz, so the
lock point's own run gives the loop bench its division, start error, first div_clk edge and buffer delay,
and no run is added at the lock point. The drift bench keeps its shorter runs for the lock search,
because its division comes from a chain run.

The divider's load moves the oscillator very little. Single free runs at tt, run with and without
`DIVIDERS` by the calibration's own code outside signoff, with the cells and header of signoff's tt
deck, on a shared machine with a load near 8:

| Band, vctrl, length | Without the divider | With the divider | Shift |
|---|---|---|---|
| 8, vmid 0.4246 V, 6.5 ns | 6.224430 GHz, 21.2 CPU-s | 6.224486 GHz, 34.6 CPU-s | +0.056 MHz |
| 8, 0.413 V, 6.5 ns | 6.034394 GHz, 21.4 CPU-s | 6.034425 GHz, 37.2 CPU-s | +0.031 MHz |
| 9, 0.413 V, 6.5 ns | 6.406837 GHz, 18.4 CPU-s | 6.406860 GHz, 30.6 CPU-s | +0.023 MHz |
| 8, 0.413 V, 16 ns | | 6.025171 GHz, 97.5 CPU-s | |

A free run with the divider costs 63 to 74% more CPU at the same length. Band 8 is the band that the
calibration's search chose at tt, and band 9 the one that the vco bench's search chose there.

The frequency of a free run falls while the filter and the regulator settle from the uic start. In the
16 ns run above, vctrl, released at 0.4130 V, averaged 0.41346 V over the first ns and 0.41308 V from
8 ns on, vring fell from 0.4176 to 0.4172 V, and the frequency over each ns went from 6.0715 GHz (1 to
2 ns) to 6.0222 GHz (15 to 16 ns). The 6.5 ns run reads 6.0344 GHz, 9.3 MHz above the 16 ns run from the
same start. That window, not the divider's load, set the earlier start error, because the lock search
ended on 6.5 ns runs while the run that measured the start error lasted 15 ns.

With the divider in every run and the lock point taken from the lock search's own run, `signoff sim
signoff/pll.toml loop --corner tt` at commit ac91ec9 chose band 8 and trim_p 8 (band 8 read 6.2245 GHz
at vmid). The lock search ran two steps of 13.9 ns, 0.4379 V at 6.4240 GHz and 0.4363 V at 6.3998 GHz,
so the start error is 0.245 MHz, the search's residual of 0.016 mV at the model's 15.46 GHz/V. Its free
runs (four for the band search, the window's end and the two steps) took about 320 s by their files'
times, and the calibration and block benches about 430 s, against 329 and 346 CPU-seconds in the two
earlier runs in the loop bench's table. The whole bench took 1452 CPU-seconds.

The same command at ss and ff, at commit 2ed7758 (the same calibration code) and side by side, and at ss
with `--at cwire=0.3f` at commit 27edb7d, gave:

| Corner | Band, trim_p | Lock steps | Lock vctrl | Gain | Start error | Free runs | Calibration and blocks | Bench |
|---|---|---|---|---|---|---|---|---|
| tt | 8, 8 | 2 | 0.4363 V | 15.46 GHz/V | 0.245 MHz | about 320 s | about 430 s | 1452 CPU-s |
| ss | 10, 8 | 1 | 0.4221 V | 17.06 GHz/V | 0.070 MHz | about 250 s | about 400 s | 1149 CPU-s |
| ff | 5, 8 | 1 | 0.4267 V | 20.83 GHz/V | 6.407 MHz | about 245 s | about 400 s | 897 CPU-s |
| ss, 0.3 fF | 10, 8 | 1 | 0.4246 V | 19.76 GHz/V | 5.142 MHz | about 160 s | about 290 s | 965 CPU-s |

The start error was then the residual at which the search stopped, below 0.5 mV times the gain. At ff the
one step ended 0.31 mV from 6.4 GHz, and at that corner's gain the search's tolerance allowed up to
10.4 MHz, just above the 10 MHz of row loop_start_error. The search now stops within 5 MHz (Steps below).

The model bench takes the same calibration. `signoff sim signoff/pll.toml model --corner tt` at commit
a8536f4 found the lock at 0.4363 V as the loop bench did, and gave a bandwidth of 14.57 MHz, a phase
margin of 66.9°, 1.800 ps of jitter and a lock time of 1760 ns, against 15.11 MHz, 66.75°, 1.818 ps and
1760 ns in the clean-clone run at commit 9364c49, in 432 CPU-seconds.

#### Steps

Every free run of the calibration takes the whole settling's 1.5 ps, so that the band counts, the gain
and the lock point see the oscillator as the settling does, and the lock search ends within 5 MHz of
6.4 GHz, half the start error row's 10 MHz, where 0.5 mV of vctrl allowed up to 10.4 MHz at ff. The PFD's
window runs and the ring's load runs in the regulator bench take 2 ps. Each step was checked once at tt
against the earlier one, on the decks of `signoff sim signoff/pll.toml loop --corner tt` at commit
00d1211 run again outside the sign-off with only the step changed.

| Deck at tt | Earlier step | New step | Largest move | Against |
|---|---|---|---|---|
| free runs (bands 8 and 10 at vmid, band 8 at 0.5 V, the lock point) | 1 ps | 2 ps | −0.051, −0.064, −0.077 and −0.054% | one band count, 3.1% |
| PFD window runs | 1 ps | 2 ps | overlap +0.30 ps (31.90 ps), windows +0.36 ps, flag offsets 0.02 ps, phase_bad level 2.01 to 1.98 mV | the search's 13.3 ps brackets, the row's 70 mV |
| ring load at 0.33, 0.42 and 0.52 V | 0.5 ps | 2 ps | current −0.2%, frequency −0.1% | the regulator's load table |

Trap reads a ring's frequency low by about (2 pi f h)^2 / 12. At 2 ps band 4's count at vmid at ff fell
from 33 to 32, and a search that mixed 2 ps with 1.5 ps tilted the gain at tt by 10% (design failures,
"Free runs at 2 ps moved the band at ff"), so the free runs take 1.5 ps. The model bench at commit
44aa0b8 with the 5 MHz tolerance of the next commit not yet in, against the clean-clone CI run at commit
8ac9739 (1 ps, 0.5 mV, the chord's gain):

| Model bench | tt | ss | ff |
|---|---|---|---|
| band | 8 (8) | 10 (10) | 4 (3) |
| lock_vctrl_v | 0.4347 (0.4349) | 0.4206 (0.4205) | 0.4399 (0.4556) |
| gain_ghz_per_v | 14.52 (13.85) | 14.14 (14.44) | 17.76 (14.31) |
| bandwidth_mhz | 16.16 (16.20) | 15.43 (15.49) | 20.70 (16.93) |
| phase_margin_deg | 66.38 (66.4) | 64.33 (64.3) | 64.88 (65.11) |
| jitter_rms_ps | 1.643 (1.64) | 2.349 (2.35) | 1.301 (1.219) |

At ff band 4 reads 6.6 GHz at vmid within about 0.02%, the boundary between counts 32 and 33, which the
logic's own count reads either way by the phase of div_clk against its window (the lock cases hold the
band one step either side). The runs at 1.5 ps take band 4, where the runs at 1 ps took band 3, and every
row of the model, loop and ripple benches is met there.

### Block benches of the loop model

The functions of `pamring/blocks.py` measure the parameters of the loop model on the schematic at one
corner. Each takes the corner (and the band, control voltage or codes it needs) and returns numbers in SI
units, and the model and loop benches call them at the band and lock voltage of their corner. The extraction
arithmetic is in `pamring/extract.py`, with tests in `tests/test_extract.py` and, for the filter fit,
`tests/test_filter_network.py`.

| Function | Returns |
|---|---|
| `pump(corner, vctrl_noise=0.42, noise_code=1)` | up, dn and leakage currents for codes 0 to 3 at 0.35, 0.42, 0.50 V and vctrl_noise; output current noise with both sources on (white A²/Hz, corner Hz) |
| `regulator(corner, band, vctrl=0.42)` | gain, offset, −3 dB frequency and peaking of vctrl to vring, supply rejection at 100 MHz, output noise (white V²/Hz, corner Hz), the ring's load currents |
| `loop_filter(corner, vctrl, load, code=1)` | impedance at vctrl from 1 kHz to 10 GHz (Ω), and R, C1 and C2 of the model's filter fitted to it, with the fit's largest relative error |
| `divider_delay(corner, trim_n=8, trim_p=8, vring=0.42, f_out=6.4e9)` | clk_out rising edge to div_clk at the PFD (s), with the delay of each stage |
| `phase_detector(corner)` | overlap of up and dn in lock, phase_bad window for each sign and their mean, the offsets that set phase_bad (s), the highest level of phase_bad in the cycles of near-coincident edges (V) |
| `ring_phase_noise(corner, band, vring)` | ring_white, ring_flicker, each device's part of ring_flicker, the ISF (phases, shift per charge, Γ, Γrms, Γdc, qmax) and the node noise at each bias point, device by device |
| `ring_current(corner, band, vring)` | mean current from vring (A) and frequency (Hz) of a 3 ns free run |
| `edge_jitter(corner, delay, detector, trim_n=8, trim_p=8)` | rms jitter of each switching node on the paths of the reference and div_clk edges, and their total at the PFD (s) |

| Block | Testbench |
|---|---|
| pll_cp | pll_bias and the pump, output held by a source at 0.35, 0.42 and 0.50 V, with up, dn, neither or both held on, at every current code (operating points) |
| pll_cp noise | .noise of the current into the holding source with up and dn both on, at code 1 and 0.42 V |
| pll_ldo | pll_bias and the regulator, loaded by the ring's mean current from three 3 ns free runs at vring 0.33, 0.42 and 0.52 V, interpolated in vring; DC sweep, AC from vctrl and from vdd, .noise at vring |
| pll_filter | pll_bias, the filter with preset low, the pump enabled at code 1 with up and dn idle, and the regulator on the ring's load as in the pll_ldo bench, with vctrl held at the lock voltage through 1 GH for the .op, and .ac of a current into vctrl from 1 kHz to 10 GHz at 20 points a decade |
| divider chain | splitter driven at tap level (6.4 GHz, 0.09 to 0.91 of vring) through 175 Ω, CML divide-by-4, CML-to-CMOS, TSPC divide-by-4 and the kit buffer into 1 fF; the delay is walked back stage by stage from each div_clk edge to a clk_out rising edge |
| pll_pfd | both inputs through kit buffers, the pump as load and phase_bad unloaded as in pll_core, one offset between the edges per cycle; the overlap from coincident edges, phase_bad's highest level over five cycles of 0, ±5 and ±10 ps that each follow a clean cycle, and the phase_bad threshold from a coarse run and a run that splits its bracket in three |
| edge jitter | three decks of .noise of the current into each switching node of the splitter's clk driver, a CML latch, the CML-to-CMOS output, the TSPC stage's output and precharged node, the kit buffer and the PFD's up path, each node held at its threshold with the inputs that drive it there; the slews come from the divider and PFD runs |
| pll_ring | 20 charge kicks of 1% of qmax on ring2, one every third cycle, compared with an unkicked run edge by edge; .noise from 1 kHz to 100 GHz of the short-circuit current into ring2 with tap, ring2 and ring3 held at 12 bias points of one cycle, with every device's and resistor's own spectrum and 1/f part |

Only the PFD's ports are used, so the bench serves any pll_pfd with the same ports. The window is the time
after the earlier input edge at which a still-high up or dn sets phase_bad, as the model uses it. The
regulator's noise is fitted up to a quarter of its −3 dB frequency, because its roll-off reaches into the
band at ss.

The ring's phase noise is an estimate from simulated sensitivities and device noise. ngspice has no
periodic noise analysis and its devices are silent in transient. The phase shift per unit charge gives
Γ(φ) with qmax taken as the charge that the ring draws from vring in one cycle, shared by its three nodes,
and the relations of "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee) with the
cyclostationary node noise as an effective Γ·α give

S_φ(f) = ring_white / f² + ring_flicker / f³ (rad²/Hz, single-sided), L(f) = S_φ(f) / 2 (10 log10 in dBc/Hz).

The three nodes are taken as alike and independent, and so are the devices. ngspice's .noise, given a
summary argument, keeps every device's own spectrum and its 1/f generator, also for the OSDI BSIM-CMG, so
the 12 bias points give each device's flicker and white level at each phase at no extra run. The node's
white level and flicker corner are fitted over 10 kHz to 100 MHz as before and shared among the devices in
proportion to their own parts, and the devices must add up to the node's density within 1%. Each device's
flicker is weighted by its own effective sensitivity (the shift per charge times the square root of that
device's flicker level at each phase), and the squares of the means are summed. A stage's nmos and pmos
act on opposite edges, where Γ has opposite signs, so one source for both cancels: at tt that gave a 1/f³
corner of 129 Hz where the devices give 7.8 kHz. Only stage one's nmos and pmos carry flicker into ring2
(41% and 59% of ring_flicker at tt). The white part is read at the harmonics that the sensitivity
samples. Each device's density at f0 to 8 f0 comes from its own spectrum, and each harmonic adds its
excess over the white level, weighted by the power of that Fourier component of the device's effective
sensitivity, so a flat density gives exactly the former white figure. The band switches' noise,
which reaches ring2 through the band capacitors, raises the node's density to 1.14 times its white level
at f0 at tt, and ring_white by 17%. These figures come from the ring functions alone at tt's lock point
in the CI run at commit 753ec32 (band 8, vring 0.44052 V), run with the code of commit 8e8bab0 on the
schematic, and the same runs at ss and ff are given in the design failures ("Ring oscillator").

At tt a run at 0.25 ps changed ring_white by 0.35%, Γrms by 0.2% and Γdc by 4% against the 0.5 ps of the
bench, and kicks of 2% of qmax rather than 1% changed ring_white by 0.1% (both with the flicker lumped).
In the same runs 24 bias points rather than 12 lowered ring_flicker by 4%, 6% and 8% and ring_white by
1.5%, 1.8% and 0.5% at tt, ss and ff. The flicker rests on BSIM-CMG's default noise parameters, because
the kit's model cards carry none.

The table below comes from a design-time bench that ran these functions at band 8, vctrl 0.42 V, Icp code
1 and trim 8/8, with the PFD of kit cells that the transistor PFD has since replaced. That bench is not
kept, and its ring figures take the flicker as one source a node and the white noise at its
low-frequency level. The figures at each corner's own band and lock voltage are printed by the model bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| icp_up_ua, icp_dn_ua (code 1, 0.42 V) | 21.59, 21.59 | 17.94, 17.89 | 27.50, 27.51 |
| icp_mismatch_pct_worst, code 1 over 0.35-0.50 V | -0.035 | 0.326 | -0.050 |
| icp_mismatch_pct_worst, codes 0, 2, 3 | 0.72, -0.66, -1.28 | 2.28, -1.49, -3.45 | 0.92, -0.87, -1.63 |
| icp_up_ua at codes 0, 2, 3 | 10.91, 32.04, 42.29 | 9.16, 26.50, 34.83 | 13.92, 40.78, 53.77 |
| cp_leak_na (both off) | -0.403 | -0.176 | -0.403 |
| cp_noise_white_a2hz | 5.12e-23 | 4.79e-23 | 6.08e-23 |
| cp_noise_corner_hz | 5.08e+04 | 4.58e+04 | 5.07e+04 |
| ldo_gain | 0.9815 | 0.9587 | 0.9873 |
| ldo_offset_mv | 11.57 | 22.37 | 8.29 |
| ldo_pole_mhz | 376 | 140 | 754 |
| ldo_peaking_db | 0.00 | 0.00 | 0.84 |
| ldo_psrr_100mhz_db | -46.9 | -45.7 | -49.7 |
| ldo_noise_white_v2hz | 2.72e-17 | 4.5e-17 | 1.65e-17 |
| ldo_noise_corner_hz | 6.88e+05 | 6.76e+05 | 6.33e+05 |
| ring_current_ma_420mv (ring load) | 1.064 | 1.109 | 1.190 |
| divider_delay_ps | 77.0 | 105.7 | 56.8 |
| pfd_overlap_ps | 28.6 | 40.1 | 20.5 |
| pfd_window_ps | 149.6 | 213.5 | 114.3 |
| pfd_bad_offset_late_ps, pfd_bad_offset_early_ps | 26.4, 26.8 | 39.6, 40.2 | 26.3, 26.7 |
| pfd_resolution_ps | 13.4 | 13.3 | 13.4 |
| ring_vring_v, ring_freq_ghz | 0.4238, 6.508 | 0.4250, 5.753 | 0.4230, 7.693 |
| ring_gamma_rms, ring_gamma_dc | 1.759, 0.0450 | 2.692, 0.1316 | 1.421, -0.0048 |
| ring_qmax_fc | 55.8 | 66.3 | 52.5 |
| ring_white_rad2hz | 7330 | 1.248e+04 | 5514 |
| ring_flicker_rad2hz2 | 9.88e+05 | 6.22e+04 | 2.64e+06 |
| ring_l_1mhz_dbc | -84.4 | -82.0 | -85.6 |
| filter_r_ohm, filter_noise_v2hz | 3300, 5.43e-17 | 3960, 8.27e-17 | 2640, 3.4e-17 |
| CPU of pump, regulator, divider, PFD, ring (s), last run | 6, 24, 39, 181, 59 | 5, 22, 34, 131, 45 | 5, 13, 22, 98, 33 |
| blocks_cpu_s, two runs of the same decks | 226 and 309 | 202 and 239 | 210 and 172 |

All figures are from the schematic. Two runs at each corner gave the same figures, and their CPU times
differ by up to 37% with the load of the machine. The currents are into vctrl for up and out of it for dn, and the
mismatch is their difference over their mean. The leakage is the current into vctrl with both sources
off, and 42 pA of it flows into the 1e10 Ω shunt that every node carries. The ring figures are at the
regulator's output for vctrl 0.42 V with band 8, not at the corner's lock point, so the functions take the
band and vring as arguments. The filter resistor's noise (4kTR at the corner's temperature and rscale) is
printed for reference, and the model computes its own.

#### Loop filter

The model takes R, C1 and C2 from the impedance at vctrl rather than from the values typed in `pll_filter`,
so a change to the filter or to anything on vctrl reaches the model. `loop_filter` runs .ac on the filter,
pump and regulator at the corner's lock voltage. The inductor that holds vctrl for the .op is in parallel
with the port, and its admittance is taken out of the measured impedance exactly. `extract.filter_network`
fits R in series with C1, shunted by C2, by solving Y(1 + sRC1) = s(C1 + C2) + s²RC1C2 for RC1, C1 + C2
and RC1C2 in weighted least squares. Each pass weighs the equations by the previous pass's denominator, so
the fit settles on the relative error of the impedance and every decade counts alike. A port that is more
than 30° from a capacitor at 1 kHz, a fit with an element that is not positive, and a point more than 5%
off the fit are refused.

| Figure | tt | ss | ff |
|---|---|---|---|
| filter_r_kohm | 3.302 | 3.961 | 2.642 |
| filter_c1_pf | 26.00 | 31.20 | 20.80 |
| filter_c2_pf | 0.5445 | 0.6519 | 0.4372 |
| C2 of pll_filter at the corner's cscale (pF) | 0.540 | 0.648 | 0.432 |
| conductance across vctrl at 1 kHz (nS) | 1.5 | −4.0 | 1.5 |
| largest error of the fit, at 1 kHz | 0.8% | 2.1% | 1.1% |
| bandwidth_mhz (CI run at 9364c49) | 15.13 (15.11) | 16.32 (16.3) | 21.70 (21.67) |
| phase_margin_deg (CI run) | 66.69 (66.75) | 63.79 (63.84) | 64.68 (64.75) |
| jitter_rms_ps (CI run) | 1.819 (1.818) | 2.549 (2.548) | 1.526 (1.525) |
| bench_cpu_s | 370 | 346 | 342 |

The figures are from one `signoff sim signoff/pll.toml model --corner CORNER` run at each corner at commit
5b65161, one corner at a time. The bandwidth, phase margin and jitter come from the model, and the rest
from the schematic. The fitted C2 holds the pump's output, the regulator's input and the wire load on
vctrl, 4.5, 3.9 and 5.2 fF above the netlist's capacitor at tt, ss and ff, and the loop's figures moved by
at most 0.03 MHz, 0.07° and 0.001 ps against the CI run. The conductance across vctrl, which the model's
network does not hold, sets the fit's largest error at 1 kHz, and above 10 kHz the fit holds to 0.7%.
A copy of the tree with R1 halved (1.65 kΩ), which was not kept, gave at tt filter_r_kohm 1.651, a
bandwidth of 9.19 MHz, a phase margin of 53.7° and a jitter of 2.152 ps in 315 CPU-seconds, so the
bandwidth and phase_margin rows failed there. Its lock_time stayed at 1760 ns.

The drift bench takes the filter from the same function at each end of the temperature range. Its runs
at commit 5b65161 (`signoff sim signoff/pll.toml drift --corner CORNER`, one corner at a time) gave the
figures below, with the CI run at 9364c49 in parentheses. The control voltages did not move.

| Figure | tt | ss | ff |
|---|---|---|---|
| drift_bandwidth_low (MHz) | 14.49 (14.47) | 17.95 (17.92) | 13.87 (13.86) |
| drift_bandwidth_high (MHz) | 16.63 (16.6) | 18.74 (18.71) | 14.31 (14.3) |
| drift_phase_margin (deg) | 63.65 (63.71) | 60.62 (60.68) | 63.01 (63.04) |
| bench_cpu_s | 455 | 463 | 477 |

### drift bench

The logic calibrates only at enable, so a part calibrated hot and then cooled keeps its band and trim
codes, and so does a part calibrated cold and then heated. The drift bench (`benches/drift.py`, a command
bench of `signoff/pll.toml`) chooses the codes at one end of the temperature range and runs the part at
the other, in both directions. It runs at every corner's process, supply and passives, with 105 °C and
−40 °C in place of the corner's own temperature.

| Step | At | Runs |
|---|---|---|
| trim_p | each end | the centre trim search (`Chain.trim_search`) at band 8's vmid frequency with the preset trim_p, driven by band 8's own tap, 3 chain runs where every code works |
| band | each end | the logic's band search at that end's vmid and chosen trim_p (`Calibration.band_search`), one free run for each band that it visits |
| control voltage | the other end, held band and trim_p | `Calibration.lock_voltage` from that end's vmid and one end of the control window to 0.5 mV, 3 to 5 free runs |
| division | the other end, held trim_p | one chain run at 6.4 GHz, driven with the tap's levels and edges from the drifted lock run, judged by the div bench's rule |
| model | the other end | pump, regulator with the ring's load, divider delay at the held trim_p and PFD (`pamring/blocks.py`) at the drifted lock point, then the model's bandwidth and phase margin at pump code 1 |

The band's tuning in the model comes from two more free runs 5 mV either side of the drifted lock, as in
the model bench (`Calibration.lock_tuning`). Every run folder holds `hot/` and `cold/`, each with its decks
and the `parameters.json` of the model at that temperature.

| Figure | Meaning |
|---|---|
| hot_band, hot_trim_p, cold_band, cold_trim_p | codes chosen at 105 °C and at −40 °C |
| hot_to_cold_*, cold_to_hot_* | the codes of the first end at the second: vctrl_v, divides, gain_ghz_per_v, bandwidth_mhz, phase_margin_deg, icp_ua, ldo_pole_mhz, divider_delay_ps, and the CPU of each step |
| vctrl_low_v, vctrl_high_v | lowest and highest drifted control voltage over both directions (rows drift_vctrl_low and drift_vctrl_high) |
| divides | 1 when the chain divides in both directions (row drift_divides) |
| gain_ghz_per_v | highest oscillator gain at the drifted control voltage |
| bandwidth_low_mhz, bandwidth_high_mhz, phase_margin_deg | the model's figures at the drifted points, held to the specification's 12 to 30 MHz and 55° (rows drift_bandwidth_low, drift_bandwidth_high, drift_phase_margin) |
| band8_shift_pct | band 8 at vmid at 105 °C against −40 °C |

#### Temperature

The header that signoff hands a command bench sets the corner's temperature with a `.temp` line. The
bench's corner (`pamring/temperature.py`) writes a second `.temp` line after the header and the netlists,
and ngspice takes the later line. `.options temp=` does not override it. One free run of band 8 at ff,
vctrl 0.4566 V, with the header at −40 °C, gave 8.381 GHz with a later `.temp 105`, and its log reported
105 °C. With `.options temp=105`, and with neither line, it gave 8.350 GHz and its log reported −40 °C. The ring runs
faster hot at this supply, while vmid falls with temperature (0.432 V at −40 °C and 0.403 V at 105 °C at
ss in the model bench of the CI run at commit b967fa4), and in that run's drift bench the band searches took
the same band at both ends at every corner. The bench reads the analysis temperature that every ngspice log reports and fails if a run
reports none or another temperature. It also fails if band 8 at vmid moves by less than 0.5% from one end
to the other. In one run at tt with the override written as `.options temp=` in place of `.temp`, the two
band searches chose the same band at both ends, the bench failed on band 8's shift of 0.000% after 97
CPU-seconds, and the log check, applied afterwards to the same folder, read 25 °C in the first free run at
105 °C.

#### Free runs

The bench's free runs hold the same blocks as the calibration's, the feedback divider included, and 14
output periods of a 4 GHz clock after 1.5 ns of settling, with steps of 2 ps, where the calibration holds
20 periods with steps of 1 ps. Division is judged by the chain run, so the lock search's steps keep this
length. Three runs at tt without the divider (band 9 at vmid and
−40 °C, band 6 at vmid and 105 °C, band 9 at 0.35 V and 105 °C) read +0.009%, +0.019% and −0.013% from
the calibration's runs, in 40 to 50% of their CPU time (5.0 to 7.4 s against 12.7 to 14.7 s, alone on the machine). Each change alone moved them by −0.053% to +0.072%. At tt
the whole bench with the calibration's runs and with the shorter runs gave drifted control voltages within
0.03 mV of each other, and took 700 and 456 CPU-seconds.

With the divider in the free runs, `signoff sim signoff/pll.toml drift --corner tt` at commit 27edb7d took
388 CPU-seconds: 63 and 67 s for the codes at 105 °C and −40 °C, 43 and 51 s for the two lock searches,
12 and 13 s for the division runs. It chose band 7 and trim_p 8 at 105 °C and band 10 and trim_p 8 at
−40 °C, and gave drifted control voltages of 0.4774 V (105 °C codes at −40 °C) and 0.3578 V (−40 °C codes
at 105 °C), and bandwidths of 14.5 and 16.6 MHz. Every drift row was met.

#### Starts

The free runs at 105 °C start from that end's own running state (`Calibration.running`, the 40 ns start
with uic at band 8, trim_p 8 and vmid). The free runs at −40 °C start from the same state moved to the cold
end's static operating point (`Calibration.start_voltages`, handed over by `shared_start` in the bench), as
the core mismatch bench starts its seeds, so the cold end runs no start with uic of its own. The bench
fails if the state holds no vring, no static operating point or a voltage that is not finite.

The move leaves vring up to 3.7 mV above where it runs at −40 °C. The regulator takes it there within 1 ns
at tt and ff and 3 ns at ss, well inside the 10 ns that the first run waits, and what remains is a fall
of 1 to 2 µV/ns against the settling rule's 50 µV. Both starts settle at 11 ns. The first free run at
−40 °C (band 8, trim_p 8, vmid) with each start, read from its wave files (v(vring), and clk_out's edges
over the span that the bench reads), on the schematic:

| Figure | tt | ss | ff |
|---|---|---|---|
| vring at the start, own and moved (mV) | 433.72, 435.39 | 412.48, 416.13 | 455.01, 455.11 |
| vring over 0 to 1 ns, own and moved (mV) | 433.65, 434.50 | 412.44, 414.88 | 454.85, 455.00 |
| vring over 10 to 11 ns, own and moved (mV) | 433.576, 433.579 | 412.373, 412.376 | 454.769, 454.773 |
| vring over 11 to 14.5 ns, moved less own (µV) | +2.1 | +2.1 | +2.8 |
| output over 11 to 14.5 ns, own (GHz) | 5.941220 | 4.365469 | 7.833019 |
| output, moved less own (MHz) | −0.032 | −0.076 | +0.040 |

The moved starts are from `signoff sim signoff/pll.toml drift --corner CORNER` at commit 23f34c1, one
corner at a time. The own starts are from the same command at commit e323b2a at tt, and from the CI run
at commit 753ec32 at ss and ff, whose printed figures the tt run matched to every digit. Over the three
corners the drifted control voltages moved by 10 µV or less, the gains by 0.1% or less and the bandwidths
by 0.013 MHz or less, all in the direction of the 105 °C codes at −40 °C. The −40 °C codes at 105 °C gave
the same figures to every printed digit, because no run at 105 °C changed. Every drift row stayed met.

The CPU time of every ngspice run of the tt bench, read from /proc while it ran, in CPU-seconds on one
machine:

| Runs | 105 °C | −40 °C, own start | −40 °C, moved start |
|---|---|---|---|
| running state | 41.0 | 42.5 | |
| trim chain (3 runs) | 19.0 | 20.9 | 20.9 |
| free runs (band search, lock search, gain) | 94.9 | 85.6 | 84.0 |
| chain at the held trim_p | 7.9 | 8.3 | 8.3 |
| block benches | 31.6 | 34.5 | 33.1 |

The bench took 394 CPU-seconds at tt with its own start at −40 °C and 348 with the moved start on the
same machine, and 370 and 352 at ss and ff with the moved start, against 404, 416 and 404 in the CI run
at commit 753ec32.

#### Results

All figures are from the schematic, but for the bandwidth and phase margin, which come from the model with
parameters measured by the bench at the drifted temperature. They are from one `signoff sim` run at each
corner, one corner at a time.

| Figure | tt | ss | ff |
|---|---|---|---|
| vmid at 105 °C, −40 °C (V) | 0.4428, 0.4187 | 0.4260, 0.4061 | 0.4566, 0.4304 |
| band 8 at vmid, 105 °C against −40 °C | +14.1% | +24.1% | +6.1% |
| band, trim_p chosen at 105 °C | 6, 8 | 10, 8 | 0, 8 |
| band, trim_p chosen at −40 °C | 9, 8 | 12, 8 | 3, 8 |
| trim counts at 105 °C, −40 °C (codes 0, 8, 15) | 10, 9 | 9, 7 | 13, 12 |
| 105 °C codes at −40 °C: vctrl (V) | 0.4705 | 0.4543 | 0.4635 |
| gain (GHz/V), bandwidth (MHz), phase margin | 15.2, 13.9, 67.4° | 19.0, 16.7, 65.9° | 14.3, 14.6, 64.7° |
| pump (µA), regulator pole (MHz), divider delay (ps) | 21.0, 583, 71.9 | 16.3, 396, 93.3 | 27.9, 831, 56.8 |
| −40 °C codes at 105 °C: vctrl (V) | 0.3636 | 0.3559 | 0.3805 |
| gain (GHz/V), bandwidth (MHz), phase margin | 15.0, 15.0, 64.4° | 17.4, 17.7, 61.1° | 12.3, 13.1, 62.7° |
| pump (µA), regulator pole (MHz), divider delay (ps) | 22.5, 151, 81.0 | 17.6, 92, 105.7 | 29.7, 282, 63.5 |
| divides in both directions | 1 | 1 | 1 |
| CPU of the bench (s) | 404 | 467 | 383 |

Every row is met at every corner. The nearest to its limit is the control voltage at ss with the codes of
−40 °C at 105 °C, 6 mV above the bottom of the window, and the bandwidth at ff with the same drift,
13.1 MHz against 12 MHz. At ff and 105 °C the band search ends at band 0, the slowest band, with a count
of 32, so a part that ran faster still at that end would fail the search's limit check.

The bench's budget is 8 CPU-minutes a corner. Earlier runs of the same steps took 456 s at tt, 447 and
467 s at ss, and 506 and 428 s at ff, so a loaded machine can take it past 480 s. Of each corner the band
searches and trims take 130 to 160 s, the two lock searches 60 to 75 s, the two division runs 25 to 45 s,
and the block benches 140 to 200 s, of which the divider delay and the PFD take about two thirds. The bench
starts no workers of its own, so it runs one ngspice at a time.

### Loop bench

The loop bench starts from the calibration and block benches of the model bench, without the noise
sources, and then settles a 100 ps phase step on the whole transistor core from its own lock, with fixed
trap steps of 1.5 ps, as described at the top. The paragraphs below, up to the step check, are from the
earlier bench that started from the preset state and ran 120 reference cycles.

The count comes from the runs at commit 053a939, after the free runs carried the divider and the lock
search waited out their settling. There the error stayed under 2 ps after cycle 93 at tt and 50 at ff, and
at ss it fell from 7.7 ps at cycle 90 to 2.9 ps at cycle 120, as the model's did from the same state (2.52
ps at cycle 120). The slow fall after the overshoot is the loop's own zero, which the model carries.

| Part of the bench, CI run at commit b85823c | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| whole bench (bench_cpu_s) | 2468 | 2319 | 2443 |

The settling took about 20 CPU-seconds a reference cycle in that run and in the runs at commit 053a939
(transistor_cpu_s 2377, 2386 and 2530), against 9 to 10 in the clean-clone run at commit 849f8ad, and each
loop bench took 47 to 50 minutes of wall time. The bench's time-out is 90 minutes, and so is the whole
settling's own ngspice time-out. The earlier runs at commit 79b7166, before the divider load, took 2489,
2330 and 2444 CPU-seconds.

The step was checked once at tt with `make lock-fine LOCK_RUN=build/loop-tt` at commit 2e6f8c0, which
runs the same bench with `--step 1e-12` on the header and cells of the tt run above (`signoff sim` never
passes that argument). The step counts as unchanged if the settled error moves by less than 1 ps and the
spur by less than 2 dB.

| Whole settling at tt | 1.5 ps | 1 ps |
|---|---|---|
| settled_error_ps | 1.259 | 1.168 |
| spur_dbc | −66.51 | −66.81 |
| initial_error_ps | −99.19 | −100.40 |
| overshoot (ps, cycle) | 32.6, 20 | 30.3, 21 |
| step_mismatch_pct | 10.25 | 7.66 |
| ten_correction_pct | 113.7 | 111.0 |
| power_mw | 1.6846 | 1.6836 |
| phase_bad_max_v | 0.444 | 0.450 |
| flagged cycles | 1 to 5, 17 to 25 | 1 to 5 |
| transistor_cpu_s, cpu_s_per_ref_cycle | 2116, 17.4 | 2979, 24.5 |
| bench_cpu_s | 2489 | 3343 |

The settled error moved by 0.09 ps and the spur by 0.3 dB, so 1.5 ps is kept. The errors of the two runs
differ by up to 2.8 ps (cycle 9), and by 0.08 ps at cycle 120. At 1.5 ps the overshoot passes the 31 ps at
which the PFD flags a cycle, and at 1 ps it stays under it, so the flagged cycles after the first five
depend on the step. Both runs shared the machine with about seven others, so their CPU times compare only
roughly.

The only results of the calibration that the loop bench computes and never uses are the second run of the
PFD's window search and the noise analyses in the pump and regulator decks, about 10 s together at tt. They
were kept, because the loop bench writes the window into its `parameters.json`.

In the CI run at commit 753ec32 the last four pump-off div_clk periods read 2499.97 to 2500.00 ps at tt,
2499.90 to 2499.94 ps at ss and 2498.26 to 2498.31 ps at ff (the 4.4 MHz of the lock search's residual there),
and the first errors were -100.9, -101.6 and -105.6 ps, so each settling starts from its own lock with the
step alone.

### coremc bench

The coremc bench (`benches/coremc.py`) puts threshold mismatch on every device of pll_bias, pll_cp,
pll_pfd, pll_filter, pll_ldo, pll_ring and pll_splitter, 12 mV/√nfin from `pamring/mismatch.py`, for the
eight fixed seeds 1 to 8, and measures on each seed's part the block benches that the loop model takes from
those blocks. The divider path takes its mismatch in the divmc bench. A device's offset depends only on the
seed and its instance path, and every deck of the bench names the blocks as pll_core does (xbias, xcp,
xpfd, xfilter, xldo, xring, xsplitter), so the block benches and the spur run of one seed hold the same
part. The seeds run in a pool of four worker processes (`WORKERS`, which the environment variable
COREMC_WORKERS overrides on a shared machine), each running one ngspice at a time on one thread, in a
folder of its own (seed_1 to seed_8).

At tt the bench first runs the model bench's calibration once without mismatch
(`benches.model.fit(corner, bench, noise=False)`), which gives the band, trim_p, lock state and the
parameters that mismatch does not move (the filter's R, C1 and C2, the divider delay and the trim window).
Every seed's free runs start from the nominal part's running state (its 40 ns free run at band 8 and vmid),
moved to the seed's own static operating point as the free runs move it to each band and vctrl
(`Calibration.start_voltages`), and then wait until vring settles. At commit fba8b5e this took each seed's
free runs from about 145 to 88 CPU-seconds, and every seed's lock voltage moved by 3 uV or less and its
bandwidth by 0.004 MHz or less against seeds with a 40 ns start of their own.
Then for each seed:

| Step | Runs | What is measured |
|---|---|---|
| vmid | one .op of the static blocks | vmid of the seed's bias and filter |
| band | one free run at vmid and the nominal trim_p for each band that the logic's search visits | the band, from `Calibration.band_search` and `pamring/rules.py` on the counts of those runs |
| lock | the secant method from the run at vmid, its first step on the nominal slope, to 0.5 mV, then two free runs 5 mV either side as in the model bench | the lock control voltage, and the band's tuning about the lock by the model bench's method (`Calibration.lock_tuning`) |
| pump | `blocks.pump` at the lock voltage | up and dn currents at every code |
| regulator | `blocks.regulator` at the band and lock voltage | gain, offset and pole of vctrl to vring on the seed's ring load |
| PFD | `blocks.phase_detector` | overlap, phase_bad window and flag offsets, the up and dn pulses of every cycle and the pump's current out of vctrl |
| model | none | bandwidth and phase margin (`pamring/model.py`) with the seed's tuning, vmid, pump, regulator and PFD |
| spur | ten reference cycles of the behavioural deck | the spur and the phase error after ten cycles, as below |

The lock search takes no run at the end of the control window, where the model bench's regula falsi
starts, because the nominal slope puts its first step within a few mV of the lock. The free runs keep the
calibration's length and its 1.5 ps step. Free runs 2.5 ns shorter read band 8's vmid frequency 0.17%
higher, which would move a band count near its boundary.

`make zero-seed` runs one seed's path (`seed_blocks`) on the nominal corner with no mismatch draw and holds
it to the model bench's own figures at tt, within what the nominal figures move over the two searches'
resolution. At commit 39bce31 the seed path read band 8, 436.968 mV, 15.428 GHz/V, 17.172 MHz and 66.05°
against the model bench's 436.854 mV, 15.451 GHz/V, 17.196 MHz and 66.04° (allowed 0.830 mV, 0.080 GHz/V,
0.131 MHz and 0.046°), in 405 CPU-seconds. It is not part of the sign-off run.

The static phase offset is the settled offset of div_clk against the reference in lock (positive when
div_clk is late). It is the PFD's balance point, the input offset at which its up and dn pulses are equally
long (a line through up − dn over the window run's cycles within 25 ps of coincidence), plus the offset at
which the pump's DC currents carry equal charge over the overlap t. With div_clk late by e the up pulse
lasts e + t, so Iup·(e + t) = Idn·t, and with div_clk early Iup·t = Idn·(t − e). The edge model settles at
the same offset (`tests/test_coremc.py`). The pump of the PFD's own window run, biased by the seed's
pll_bias with vctrl held at 0.42 V, gives a second figure: the offset at which its charge per cycle is zero, which also holds the
switching of up and dn at the pump's switches. The share is the larger of the two sizes against half the
seed's phase_bad window (the model's window, flag_window), in percent.

The spur deck holds the behavioural oscillator and dividers (`pll_oscdiv`, fitted at the corner to the
calibration's band) with the transistor PFD, pump, filter, bias and regulator, each with the seed's
mismatch. At the calibration's lock voltage the deck ran 14 MHz slow at tt, because its oscillator follows
a five-point table of the band's tuning and its regulator sees the ring's measured load rather than the
ring, so the bench first moves the nominal deck's vctrl with the pump held off, by the secant method, until
the output is within 0.5 MHz of 6.4 GHz in at most four runs of eight reference cycles. A run of two cycles
then places the reference, because the first counted edge comes before any pump current and its error
falls one for one as the reference is delayed. The deck's div_clk is sampled at the reference rate, where a
400 MHz spur aliases to DC, so the spur is taken from the 400 MHz tone of vring over ten reference cycles
from the pump's start (after a straight line is fitted and taken off) and the locking band's measured
gain, as narrow-band FM: spur = 20 log10(Kvco·V1 / (2 f_ref)).

Each seed starts at its own lock. The behavioural oscillator is the nominal ring, a function of vring, so
the seed starts at the control voltage at which its regulator (gain and offset from its block bench) gives
the vring of the nominal deck's lock, with the nominal deck's reference alignment. The two seeds whose error
is largest after ten cycles then run forty cycles. They give the offset over the last eight cycles, and
the number of the last 32 reference edges (v(ref) at the PFD, where the logic samples phase_bad on ref_clk)
at which phase_bad stands above vdd/2.

Over the seeds the bench prints each seed's figures, the worst seed of each figure, the mean, the sample
sigma and mean ± k·sigma for the bandwidth, phase margin, lock control voltage and offset share. k is the
one-sided normal tolerance factor for eight samples that bounds 99.865% of parts (3 sigma) with 90%
confidence, k = t′(0.90; n − 1, z_p·√n)/√n with the noncentral t distribution (Meeker, Hahn and Escobar,
"Statistical Intervals: A Guide for Practitioners and Researchers", one-sided tolerance bounds for a normal
distribution). For n = 8 it is 4.815. `mismatch.tolerance_factor` integrates the noncentral t over the
chi-square variable with numpy alone, and its tests hold it to the NIST/SEMATECH table (2.355 for n = 10,
p = 0.90, confidence 0.95). Each row takes the worse of the worst seed and the bound. The lock control
voltage's k·sigma is also printed in mV (lock_vctrl_ksigma_mv), to be set beside the drift bench's margin.

At ff the bench runs only the pump at the nominal lock voltage and the PFD of each seed, and the offset
share with its worst seed and bound, because the phase_bad window is shortest there. Its nominal lock
point comes from the model bench's trim, band search and lock search (`benches.model.lock_point`) without
the gain runs and block benches, which the pump and PFD seeds do not use. No row names ss, so
the bench does not run there.

A seed whose run fails, a worker that dies, a missing seed or a figure that is no finite number makes the
bench exit non-zero. bench_cpu_s is the CPU time of the bench's process, its workers and every ngspice
run, and each part's CPU is printed as well (band_cpu_s, lock_cpu_s, pump_cpu_s, regulator_cpu_s,
pfd_cpu_s, spur_cpu_s, settled_cpu_s).

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| vmid (V) | 0.4972 | 0.3880 | 0.4422 | 0.3528 | 0.4801 | 0.4389 | 0.3741 | 0.4363 |
| band | 6 | 10 | 8 | 12 | 6 | 8 | 10 | 8 |
| lock vctrl (V) | 0.4941 | 0.3890 | 0.4344 | 0.3556 | 0.4900 | 0.4429 | 0.3856 | 0.4399 |
| gain (GHz/V) | 10.91 | 20.02 | 15.24 | 25.05 | 11.11 | 15.68 | 20.12 | 15.74 |
| Iup, Idn at code 1 (µA) | 35.43, 36.65 | 17.48, 19.36 | 22.95, 16.23 | 14.90, 17.25 | 29.71, 27.48 | 21.88, 22.48 | 29.00, 31.55 | 18.88, 17.07 |
| regulator offset (mV), pole (MHz) | 8.3, 463 | 14.1, 362 | 13.1, 406 | 3.7, 282 | 11.2, 455 | 5.1, 408 | 16.3, 329 | 7.8, 409 |
| overlap, flag_window (ps) | 32.1, 71.9 | 30.9, 70.6 | 32.8, 72.5 | 31.8, 64.9 | 31.9, 71.6 | 32.0, 71.8 | 31.8, 71.6 | 31.5, 71.3 |
| balance point, charge offset (ps) | 0.10, 1.10 | 0.73, 3.32 | 0.04, −13.58 | −1.21, 4.99 | −0.01, −2.59 | 1.56, 0.87 | 1.90, 2.79 | 2.05, −3.34 |
| static offset, pump's charge zero (ps) | 1.21, 3.79 | 4.05, 5.20 | −13.55, −13.99 | 3.78, 5.13 | −2.60, −2.73 | 2.43, 3.54 | 4.69, 7.16 | −1.29, −5.15 |
| offset share (%) | 10.5 | 14.7 | 38.6 | 15.8 | 7.6 | 9.9 | 20.0 | 14.4 |
| bandwidth (MHz) | 17.10 | 15.49 | 10.81 | 16.79 | 13.26 | 15.08 | 28.51 | 11.68 |
| phase margin (°) | 66.21 | 66.20 | 67.07 | 65.06 | 67.12 | 66.68 | 60.09 | 67.12 |
| spur (dBc) | −67.57 | −72.73 | −55.11 | −69.47 | −63.44 | −69.36 | −69.92 | −61.05 |
| error after ten cycles (ps) | 1.52 | 3.81 | −15.12 | 4.49 | −5.14 | 1.88 | 4.70 | −5.94 |
| CPU of the seed's runs (s) | 347 | 368 | 352 | 400 | 389 | 356 | 364 | 332 |

| Figure at tt | Worst seeds | Mean | Sigma | Mean − k·sigma | Mean + k·sigma | Row figure | Limit |
|---|---|---|---|---|---|---|---|
| bandwidth (MHz) | 10.81 (3), 28.51 (7) | 16.09 | 5.51 | −10.44 | 42.63 | −10.44, 42.63 | 12 to 30 |
| phase margin (°) | 60.09 (7) | 65.69 | 2.37 | 54.30 | 77.09 | 54.30 | ≥ 55 |
| lock control voltage (V) | 0.3556 (4), 0.4941 (1) | 0.4289 | 0.0495 | 0.1905 | 0.6674 | 0.1905, 0.6674 | 0.35 to 0.50 |
| offset share (%) | 38.6 (3) | 16.5 | 9.76 | −30.5 | 63.4 | 63.4 | ≤ 100 |

The figures are from `signoff sim signoff/pll.toml coremc --corner tt --out build/coremc-tt2` at commit
e2f5d7b with three workers (COREMC_WORKERS=3), on the schematic. Bandwidth and phase margin are the
model's, with each seed's blocks measured on its part. The nominal calibration gave band 8, trim_p 8 and a
lock at 0.4363 V, and the nominal deck locked at 0.43703 V after three free runs (6.38910, 6.39945 and
6.39999 GHz), with a spur of −68.0 dBc and an error of −0.70 ps after ten cycles. The worst spur is seed 3's,
−55.1 dBc. The lock control voltage's k·sigma is 238 mV (lock_vctrl_ksigma_mv), against the drift bench's
smallest margin of 7.8 mV at tt. Seeds 3 and 8 ran forty cycles and ended at −22.44 and −8.26 ps (the
mean of the last eight), against −13.55 and −1.29 ps from their blocks and −13.99 and −5.15 ps from the
pump's charge per cycle. Their errors were still returning from an overshoot at cycle 40 (Design failures,
Core mismatch bench). phase_bad was low at every one of the last 32 reference edges of both runs.

The seeds' spread comes from pll_bias, whose mirror chain sets both vmid and the pump's reference (Design
failures). Five rows miss at tt and stand on the pending list. The phase offset, phase_bad and spur rows are
met.

The tuning gain at a seed's lock is the slope of the segment between the lock search's nearest points,
which lie within a few mV of each other. The first run at tt, with the model bench's regula falsi and its
run at the window's end, mixed a chord from the window's end into the gain at a lock that fell on one of its
points (13.26 against 10.91 GHz/V for seed 1 at 0.494 V, where the chord from 0.35 V is steeper than the
local slope), and gave a
bandwidth of 11.69 to 28.51 MHz and a phase margin of 60.09 to 67.12° with the same spurs and offsets and the lock
voltages within the search's 0.5 mV.

At ff the nominal calibration gave band 5, trim_p 8 and a lock at 0.4267 V, where each seed's pump and PFD
were measured.

| Seed at ff | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Iup, Idn at code 1 (µA) | 48.14, 50.06 | 21.73, 24.62 | 29.41, 19.25 | 18.40, 21.98 | 39.28, 35.75 | 27.58, 28.46 | 39.71, 43.81 | 23.42, 20.71 |
| overlap, flag_window (ps) | 23.3, 49.8 | 23.1, 49.6 | 24.3, 50.8 | 23.2, 49.7 | 23.3, 49.8 | 23.7, 50.2 | 23.6, 50.1 | 23.3, 49.8 |
| balance point, charge offset (ps) | −0.23, 0.93 | 0.46, 3.06 | −0.15, −12.81 | −1.22, 4.51 | −0.21, −2.30 | 1.17, 0.75 | 0.99, 2.44 | 1.41, −3.04 |
| static offset, pump's charge zero (ps) | 0.70, 3.41 | 3.52, 4.76 | −12.96, −13.80 | 3.29, 4.71 | −2.51, −2.61 | 1.92, 2.90 | 3.43, 6.13 | −1.64, −5.43 |
| offset share (%) | 13.7 | 19.2 | 54.4 | 19.0 | 10.5 | 11.6 | 24.5 | 21.8 |

Over the seeds at ff the share's mean is 21.8% and its sigma 14.0%, so mean + k·sigma is 89.4% against
100%, with seed 3 the worst at 54.4%. The figures are from `signoff sim signoff/pll.toml coremc --corner ff
--out build/coremc-ff` at commit e2f5d7b with three workers, on the schematic.
It took 914 CPU-seconds: 419 of calibration, 98 for the pumps and 384 for the PFDs.

| Part at tt | CPU (s) |
|---|---|
| calibration (`benches.model.fit`, no noise) | 520 |
| nominal deck: lock search, alignment and ten cycles | 183 |
| band counts, eight seeds | 1370 |
| lock search, eight seeds | 474 |
| pump, eight seeds | 74 |
| regulator, eight seeds | 189 |
| PFD, eight seeds | 426 |
| spur, eight seeds | 377 |
| forty cycles, two seeds | 348 |
| whole bench (bench_cpu_s) | 4051 |

The bench took 4051 CPU-seconds (68 CPU-minutes) and 37 minutes of wall time with three workers, against
the 20 CPU-minutes that the plan gives it. The first run, with the regula falsi, took 4078 (808 of them in
the lock search). A seed costs about 360 CPU-seconds, of which the free runs of the band search take about
170 and the lock search about 60, each free run 6.5 ns at 1 ps steps with the divider chain. The pending row
coremc-cpu holds the excess.

### Supply ripple

The ripple row reads the loop bench (`loop.ripple_jitter_pp_ps`). The settled whole core, already on vdd
behind the package path, goes on with a sine of 2.5 mV amplitude at 100 MHz on the ideal source from the
pause at which the stopping rule held, phase 0 at its start. vphy, the supply of the PHY's loads, carries no
ripple. Its figures are in the loop bench's table above, with the 100 MHz amplitude that reaches the die's
vdd and vring.

The ripple bench that it replaces ran two whole-core decks from one static state, with and without the
ripple, and took the difference of their clk_out edges. Both were run once at tt on the same circuits, the
pair as `signoff sim signoff/pll.toml ripple --corner tt` at commit 8c07f5d (the last commit with that
bench), the continuation in the loop bench at commit 238287b:

| At tt, schematic | Ripple pair (8c07f5d) | Continuation (238287b) |
|---|---|---|
| jitter figure | 0.662 ps (difference of edges, peak-to-peak) | 0.625 ps (fitted tone and harmonics) |
| 100 MHz part | 0.573 ps | 0.625 ps |
| ripple at the die's vdd, at vring | 5.04, 0.028 mVpp | 4.71, 0.037 mVpp |
| vdd_bounce_mvpp | 1.98 (quiet run) | 1.94 (last 32 settled cycles) |
| phase error of the quiet reference over the window | mean 32.0 ps, spread 11.2 ps | the settled loop, 4.8 ps at most over the last 8 cycles before the ripple |
| CPU | 655 s (start 10, quiet 281, rippled 273) | about 310 s of the loop bench's run (52 cycles at 6.0 CPU-seconds a cycle) |

The pair's quiet run was not in lock over its window, because it started from a static state, and the
difference of two unsettled runs held the tail of their start. The continuation reads the tone on the
settled loop, and its quadratic trend takes out the 3 ps that the loop still moves over the window.

### Doubled wire load

No analog layout is drawn on this kit, so the doubled wire load stands in for it. Every cell writes {cwire}
on each of its local nets, 0.15 fF at the specification's corners, and `make wires` runs every bench that
has corners again with `--at cwire=0.3f`. The benches and the corners come from `signoff/pll.toml`: each bench
runs at every corner that one of its rows needs, and the startup bench, which row startup_vctrl reads, runs at every corner
at both loads. `STUDY_JOBS` runs go at once (3 by default), each one `signoff sim` on one thread into
`build/wires/BENCH_CORNER`, with a record of the commit and dates beside it. A run is taken again when a
circuit, a bench, the logic or the configuration changes.

`benches/wire_study.py` then writes `doc/wire_study.rst`. The figures at 0.15 fF come from a finished
sign-off run (`WIRE_BASE`, its `values.csv` and the run record that `make signoff` writes), and further pairs
of files may follow for rows that are newer than that run. For each row and corner the page gives both figures,
the margin to the specification's limit at each and the change, with the bench, the corner, the source of the
figure and the runs. A row is marked where it fails at 0.3 fF or keeps less than half of its margin. The
generator fails on a missing or garbled file or figure and guesses none. Its parsing and margins are tested in
`tests/test_wire_study.py`. The logic bench has no corners and no wire load, so it is not part of the study.
The figures are on the generated page "Doubled wire load", and what was found is under "Doubled wire load" in
the design failures.

### Crossings

The specification's corners pair slow devices with low supply, high temperature and passives at +20%. `make
crossings` runs each block's shortest bench once, outside CI, where the ranges cross:

| Crossing | Devices | Settings |
|---|---|---|
| slow-cold | ss | temp = −40 °C |
| fast-hot-low | ff | temp = 105 °C, vdd = 0.665 V |
| passives-high | ff | rscale = cscale = 1.2 |
| passives-low | ss | rscale = cscale = 0.8 |

| Bench | Blocks |
|---|---|
| vco | ring, regulator and splitter |
| div | divider chain |
| startup | bias and filter start-up |
| model | PFD, pump and regulator |

`CROSSING_BENCHES` names the benches (all four by default, the model bench taking about 8 CPU-minutes a
run). Runs go into `build/crossings/BENCH-CROSSING`, and `benches/crossings.py` writes `doc/crossings.rst` with
every figure that a row or the design review reads, its limit and margin, and the run. signoff refuses
`--at cscale` for the startup deck, because it looks for {cscale} in the deck's own text, where the only
capacitors are wire loads on {cwire} (the scaled ones are inside pll_bias and pll_filter). At the two passive
crossings the script therefore runs signoff's own deck of the crossing's corner again with both scales set.
The figures are on the generated page "Crossings of the specification's ranges".

### Ring phase noise in transient

The model's ring phase noise rests on an impulse sensitivity and on `.noise` at bias points of one cycle,
because the devices are silent in transient. `make ringnoise` checks its white part in the time domain. It
runs the ring and splitter as `blocks.ring_free_run` sets them up (ideal vring, the splitter loaded by 20 fF
on each output) with a noise current across each noisy element, sized from that element's own `.noise`
density, and measures the random walk of ring2's rising mid-supply edges. The band and lock vring of each
corner are read from a model bench run (the band it prints and the vring of its `isf_reference` deck), and
the model's figure is `blocks.ring_phase_noise` run again at that band and vring in the same folder, so the
check follows whatever that function gives.

| Element | Source |
|---|---|
| stage devices (3 NMOS, 3 PMOS) | drain to source, density at the device's instantaneous gate and drain voltages |
| stage resistors | across the resistor, constant |
| band switches that are on | drain to vss, constant, at 0 V drain and vdd on the gate |

The splitter, the band bit inverters and their filter, the band switches that are off, gate noise and
flicker are left out, and vring is an ideal source, so neither the regulator's noise nor its output
impedance enters. Each stage device's density is the white level of its drain current with every terminal
held, fitted from 100 MHz to 10 GHz (`extract.white_flicker`) on a grid of 23 gate by 13 drain voltages
from 0 to vring, with the device's card as the netlist gives it. A B source reads the grid as a sum over the
drain points of a hat function of the drain voltage times a `pwl()` of the gate voltage, which is bilinear
between points and held at the grid's edges (`pamring/ringnoise.py`). ngspice's `pwl()` extrapolates its end
segments, so each one is padded with a flat point 10 V out. Before the runs, a short deck evaluates every
table's expression at five points, and the check fails where ngspice and `grid_density` differ by more than
0.01%.

Each source is a seeded unit Gaussian (`trrandom`, redrawn every 2 ps) times the square root of 1/(2·2 ps)
of the density, because a held draw of unit variance has the single-sided density 2·Ts at low frequency. A
current source's own `trrandom` took a sigma written as a parameter expression wrongly (its variance came
out 766 times too large in an RC test), so every source is a B source on its own draw. Every run is trap at
2 ps, one ngspice thread, `setseed` from 1 for the first of eight runs, and 1200 cycles after 12 ns of start,
during which the splitter's self-bias settles. Two runs go at once (`--workers`), and a count of runs and
cycles sets the length, with no time limit.

The same deck with every source at zero gives the reference. Each noisy edge is paired with the nearest
reference edge, and the k-cycle jitter is the change of that displacement over k cycles, so the slow drift
of the free-running period (156.30 to 156.33 ps over the record at tt) cancels. The slope c of its mean
square against k·T0 over k = 1 to 20, fitted with an intercept, gives L(f) = f0²·c/f². The model's white
figure is ring_white/(2·f²). The runs' mean slope gives the transient figure, and the spread is the runs'
standard deviation in dB and that over the square root of the run count for the mean. The measure is
tested on synthetic edge sequences in `tests/test_ringnoise.py`.

The noiseless run itself gives the numerical floor. Measured against its own mean period, its 1-cycle
jitter and its slope as a share of the noisy runs' are in the table below, nearly all of the slope being
the period's drift, which the pairing removes. A further run of seed 1 with every source at a tenth of its
amplitude shows what the step control adds to the paired measure: its slope should be exactly 1% of the
full run of the same seed.

| Corner | tt | ss | ff |
|---|---|---|---|
| band, lock vring (V) | 8, 0.44052 | 10, 0.42810 | 4, 0.44458 |
| transient L(1 MHz) (dBc/Hz) | −83.53 | −79.49 | −86.77 |
| spread of the eight runs, of their mean (dB) | 0.83, 0.29 | 0.61, 0.21 | 0.57, 0.20 |
| model, white part, node noise from 10 kHz to 100 MHz (dBc/Hz) | −83.90 | −80.39 | −86.94 |
| model, white part, node noise at the harmonics (dBc/Hz) | −83.20 | −79.45 | −86.44 |
| transient less model at the harmonics (dB) | −0.33 | −0.04 | −0.33 |
| transient without the band switches' sources (dBc/Hz) | −84.37 ± 0.28 | −80.29 ± 0.21 | −87.71 ± 0.23 |
| noiseless run: 1-cycle jitter (fs rms), slope share | 5.9, 2.8% | 12.9, 2.8% | 2.1, 0.3% |
| sources at a tenth: slope against the full run | 0.97% | 1.17% | 1.00% |
| CPU-seconds of the check (model's ring functions) | 2125 (17) | 2064 (17) | 2285 (20) |

The figures are from `make ringnoise` with RINGNOISE_MODEL set to the model bench folders of the clean-clone
CI run at commit 753ec32, with CORNERS=tt and then CORNERS="ss ff" at commit e86d890, on the schematic
(transient) and from the model. The model's figures at the harmonics are from `blocks.ring_phase_noise` at
commit 8e8bab0 at the same band and vring, run in a script outside the project. Each corner took 18 to 19 minutes of wall time on two
cores. The check is not part of the sign-off run.

The row without the band switches' sources is from `make ringnoise RINGNOISE_FLAGS=--without-switches` on
the same model run and seeds, at commit 18d5c08 with only documents changed for ss (2158 CPU-seconds) and bf99fde for tt and ff (2252 and
2443). The switches add 0.8 to 0.9 dB at every corner. They reach the ring's nodes only through the band capacitors, which
pass little of their noise in the 10 kHz to 100 MHz band where the model first fitted its node noise. Without
them the transient lies 0.47, 0.10 and 0.77 dB below the model of commit 753ec32 at tt, ss and ff. The model
now reads each device's noise at the harmonics of the oscillation (Loop model), which takes up the
switches' share, and lies within 0.35 dB of the transient with every source.
