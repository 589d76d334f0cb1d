# pamringclock

pamringclock is a 6.4 GHz clock PLL for the PHY of a wide stacked-memory interface, delivered as
transistor-level IP on ASAP7 0.7 V FinFETs. It multiplies a 400 MHz reference by 16. The oscillator is a
three-stage inverter ring on its own regulated supply, with binary capacitor bands for coarse tuning. The first
feedback divider is a direct divide-by-4 of four dynamic CML latches whose PMOS loads carry the clock, as in
"A Tunable 30–124 GHz Frequency Divider-by-4 in 22 nm FDSOI CMOS" (Section II), without its inductive
peaking. It is a pre-layout design on the kit's predictive models, and every circuit is hand-written SPICE.

```
ref_in ─► refbuf ─► pll_pfd ─up/dn─► pll_cp ─► pll_filter (R, C1 ║ C2) ─vctrl─► pll_ldo ─vring─► pll_ring (3 stages, 4-bit bands)
                     ▲   │ phase_bad                ▲ preset buffer from vmid                         │ tap
                     │   │                                                                            ▼ AC-coupled
          tspc_div4 ◄─ cml2cmos ◄─ cml_div4 (4 dynamic latches, vb_n, vb_p) ◄── clk, clkb ── pll_splitter ─► clk_out, clkb_out
               │ div_clk 400 MHz
 pll_bias: iref mirror ─► nbias, pbias, vmid     div_bias: trim_n, trim_p ─► vb_n, vb_p
```

## Results

Figures come from the runs named beside them. The analog figures are from the schematic: the blocks'
transistor netlists with the kit's models, estimated wire loads (0.15 fF on every net) and ideal resistors
and capacitors. No layout is drawn on this kit, so nothing here is extracted. The logic's figures come
from its RTL in Icarus, closed around the loop model with hand-written typical-corner parameters, and no
row of the specification is taken from the model yet.

| Row | Limit (specification) | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| Phase error over the last 8 reference cycles, closed loop | ≤ 10 ps | 3.99 ps | tt | schematic | loop bench |
| Supply power of the core in lock | ≤ 20 mW | 1.56 mW | tt | schematic | loop bench |
| Reference spur at the output in lock | ≤ −35 dBc | −60.3 dBc | tt | schematic | loop bench |
| Frequency error of the preset state (project row) | ≤ 10 MHz | 0.067 MHz | tt | schematic | loop bench |
| vctrl less vmid 240 ns after preset (design review R6) | within 2 mV | −0.42 mV | ss | schematic | startup bench (`make startup`) |
| Lowest output over the bands and the control window | ≤ 5.2 GHz | 3.58, 3.13, 4.32 GHz | tt, ss, ff | schematic | vco bench |
| Highest output over the bands and the control window | ≥ 6.8 GHz | 10.63, 9.49, 11.88 GHz | tt, ss, ff | schematic | vco bench |
| Smallest overlap of adjacent bands within 5.2–6.8 GHz | ≥ 20% | 80.5, 74.0, 87.6% | tt, ss, ff | schematic | vco bench |
| Failed checks of the logic bench | 0 | 0 of 494 | tt | RTL and model | logic bench |
| Output bits unknown after reset | 0 | 0 | tt | RTL | logic bench (reset test) |
| Lowest input frequency divided after trim | ≤ 4.5 GHz | 2.5 GHz, the lower end of the search, which divides | tt, ss, ff | schematic | div bench |
| Highest input frequency divided after trim | ≥ 8.0 GHz | 22.91 GHz | tt | schematic | div bench |
| | | 14.27 GHz | ss | schematic | div bench |
| | | 24 GHz, the upper end of the search, which divides | ff | schematic | div bench |
| Input cycles from a supply ramp until div4 divides (project row) | ≤ 1200 | 49, 81, 40 | tt, ss, ff | schematic | div bench |

![Phase error at the PFD after the reference step, closed transistor loop at tt](doc/lock_tt.png)

The plot is made by `make lock` (`benches/plot_lock.py`) from the loop bench's `phase_error.csv` of the
same run. The reference is set 100 ps late against the free run's first div_clk edge, and the first edge
pair compared in the closed run is 91 ps apart rather than 100 ps. The free run that predicts that edge
holds no PFD on div_clk. The loop overshoots to 12 ps at 40 ns and ends at 2.8 ps. Band 8 locks at vctrl 0.413 V.
The plot and these figures of its course are from the earlier run with the kit-cell PFD, and the plot has not
been redrawn for the transistor PFD, whose run gave the figures in the table.

At ss and ff the loop bench stops in its free-running search. At ss the divider chain does not divide at
band 8 and vctrl 0.35 V (the ring runs near 4.6 GHz there), and at ff one operating point of the search
fails to converge. Driven at tap level in the div bench, the same divider chain divides at ss from 2.5 to
14.27 GHz, so the loop bench's 9 ns free run, which holds two or three div_clk edges at 4.6 GHz, is the
first suspect there. The blocks have been brought up at the typical corner only, so the rows at those corners
stand in the pending list.

Two first-cut budgets of the plan were missed in the block testbenches used during design, which are not
kept in the project: the regulator's dropout is 132 mV at tt against 115 mV, and the splitter's delay is
25.4 ps at vring 0.35 V and 5.2 GHz against 25 ps. Neither is a row of the specification.

The rows that are not met or not built yet are listed in `signoff/pending`, each with its reason, and CI
prints that list. The remaining benches (div, divmc, model, ripple), the logic's OpenROAD flow
and the corner runs of the loop are later work.
prints that list. The control logic, the loop model, the remaining benches (vco, divmc, model, ripple)
and the loop's corner runs are later work.

## Blocks

| Block | File | Function |
|---|---|---|
| pll_bias | spice/pll_bias.sp | iref mirror into nbias and pbias, and vmid (a mirrored iref times a resistor) |
| pll_pfd | spice/pll_pfd.sp | two precharged flip-flops with a delayed NAND reset, masked outputs, and the phase_bad bit from a gate-chain window |
| pll_cp | spice/pll_cp.sp | current steering into vctrl, dump node held at vctrl, replica-servoed up sources, 2-bit current code |
| pll_filter | spice/pll_filter.sp | R 3.3 kΩ, C1 26 pF, C2 0.54 pF, and the preset buffer on vmid through a transmission gate |
| pll_ldo | spice/pll_ldo.sp | PMOS pass device with a single-stage error amplifier, unity gain from vctrl to vring |
| pll_ring | spice/pll_ring.sp | three inverters on vring with series resistors, 4-bit binary capacitor bands |
| pll_splitter | spice/pll_splitter.sp | AC-coupled self-biased first stage on vdd, matched pass-gate and inverter paths to clk and clkb |
| cml_latch | spice/cml_latch.sp | dynamic CML latch, clocked tail, PMOS load whose gate carries the clock |
| div_bias | spice/div_bias.sp | two 4-bit current DACs for vb_n and vb_p |
| cml_div4 | spice/cml_div4.sp | four latches in one cross-connected loop, clocks coupled onto the bias nets |
| cml2cmos | spice/cml2cmos.sp | differential amplifier and inverters from the I outputs, matched dummy on Q |
| tspc_div2, tspc_div4 | spice/tspc_div2.sp, spice/tspc_div4.sp | TSPC divide-by-2, two in cascade |
| pll_core | spice/pll_core.sp | the whole analog core, with a kit buffer on ref_in |

Leaf blocks are the sign-off cells. The parents (cml_div4, tspc_div4, pll_core) are included by the
benches. `spice/behavioural/` holds behavioural stand-ins with the same ports, kept for a settling run with a
behavioural oscillator and dividers.

| pll_core port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 0.7 V ± 5% |
| iref | in | 10 µA/rscale into the pin |
| ref_in | in | 400 MHz CMOS reference |
| clk_out, clkb_out | out | 6.4 GHz complementary clocks |
| div_clk, phase_bad | out | feedback clock, and the PFD's phase window bit |
| band[3:0], trim_n[3:0], trim_p[3:0], icp[1:0] | in | codes from the logic (a higher band code runs faster) |
| en_bias, en_ldo, en_cp, preset | in | enables from the logic |
| vctrl | out | control voltage, for observation |

## Closed-loop bench

The loop bench (`benches/loop.py`, a command bench of `signoff/pll.toml`) runs at every corner. It finds
the control voltage at which the free-running oscillator and dividers give 6.4 GHz at the preset band
(band 8, trim 8/8, Icp code 1) by regula falsi to 0.5 mV, and records the first div_clk edge and the
reference buffer's delay. It then starts the whole transistor core from that state with the reference
100 ps late at the PFD, and runs 160 ns with steps of 1 ps or less. The reference enters through a
100 Ω source with 20 ps edges and a kit buffer, and each output drives a kit inverter and 20 fF.

| Figure | Meaning |
|---|---|
| start_error_mhz | output frequency error of the state the closed run starts from |
| settled_error_ps | largest phase error at the PFD (div_clk less ref) over the last 8 reference cycles |
| power_mw | mean supply power of the core over those 8 cycles |
| spur_dbc | reference spur from the 400 MHz component of the output edge times over the last 16 cycles |

The measurements are in `pamring/measure.py`, with tests in `tests/test_measure.py`.

At tt the closed run of 160 ns took 1679 s of CPU (26.2 s per simulated reference cycle), and the whole bench,
with its six free runs, 1967 s (32.8 minutes) on one thread. With the kit-cell PFD the same closed run had
taken 1551 and 1831 s on a less loaded machine. On the first 4 ns of the closed deck, run two at a time during
the new run, the kit-cell PFD took 75.9 s (49.6 s earlier), the transistor PFD 32.2 s and the PFD replaced by
ties 20.6 s, each with about 12,200 Newton iterations. A 2 ps maximum step halves the
closed run (898 s) but moves the settled error from 3.99 to 5.22 ps and the spur from −60.3 to −58.6 dBc, so
the step stays at 1 ps. The settling run on the whole transistor deck therefore still does not fit 30 minutes
reliably at the typical corner. The corners will take the fallback pair of the plan (a settling run with a
behavioural oscillator and dividers fitted at the corner, and ten reference cycles on transistors alone),
which is not built yet and stands in the pending list.

## Oscillator bench

The vco bench (`benches/vco.py`, a command bench of `signoff/pll.toml`) runs the bias, the regulator, the
ring and the splitter open loop at every corner, with its free runs in `pamring/oscillator.py`. vctrl comes
from a source through the filter's 3.3 kΩ, with C2 on vctrl. The splitter is driven by the ring's own tap,
and each of its outputs drives a kit inverter, 20 fF and 1.25 fF for the divider's clock input (the charge
that cml_div4 at trim 8/8 draws on one clock edge at tt). Every band runs at vctrl 0.35, 0.3875, 0.425,
0.4625 and 0.50 V. Each run starts from an operating point with the ring's nodes, tap and vring held by .ic
and then released, so the ring is already running and the splitter's coupling capacitor is charged. It is
measured over the four whole periods that follow 1 ns of settling. The step is at most a fiftieth of the
fastest period that the run expects, and a run whose clock falls outside the range it was sized for is run
again once. The band search of the logic (`pamring/rules.py`) then runs at vmid, which comes from an .op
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

![Tuning curves of every band at tt, ss and ff](doc/tuning.png)

## Loop model

`pamring/model.py` is the loop's edge-by-edge model, written with numpy alone. Its state is vctrl (on
C2), the C1 voltage, vring and the oscillator phase. Between reference edges, feedback edges and the ends
of pump pulses the filter and regulator are linear, so the model advances them exactly by the matrix
exponential of their state equations. The ring runs at f(band, vring), piecewise linear in vring for each
band, and its phase is the integral of that frequency. A div_clk edge reaches the PFD the divider delay
after every 16th output cycle, and only while trim_p lies inside the divider's working window. Phase
error is the feedback edge time less the reference edge time, positive when the feedback lags. Phase
noise is the single-sided density of output phase S(f) in rad²/Hz, and L(f) = 10·log10(S(f)/2) dBc/Hz.

| Name | Meaning |
|---|---|
| `Tuning(points)` | f_out(band, vring) from (band, vring, f_hz) points; `frequency(band, vring)`, `gain(band, vring)` in Hz/V |
| `NoiseSources(...)` | ring_white, ring_flicker, cp_white, cp_corner_hz, temp_k, ldo_white, ldo_corner_hz, kvdd, divider_jitter_s, ref_floor_dbc |
| `Parameters(...)` | the loop at one corner, keyword arguments; `to_json(path)` and `Parameters.from_json(path)` |
| `EdgeModel(parameters, band, vctrl, vc1=None, phase_s=0.0)` | the loop's state, with the first div_clk edge phase_s after the first reference edge |
| `EdgeModel.reference_cycle(band, trim_p, en_cp, preset, reference_shift_s=0.0)` | one reference period: div_clk edges, phase error, phase_bad, vctrl, vring, frequency |
| `bandwidth_hz(p, band, vctrl, step_s=1e-12, cycles=1024)` | −3 dB point of the edge model's own reference-to-output phase transfer |
| `phase_margin_deg(p, band, vctrl)` | from the open-loop gain with the Tref/2 delay, the regulator pole and the divider delay |
| `jitter_by_source(p, band, vctrl)` | output phase noise by source, and rms jitter over 10 kHz to 100 MHz |
| `step_response(p, band, vctrl, step_s, cycles)` | phase error per reference cycle after the reference moves step_s later |
| `step_mismatch_pct(model_errors, transistor_errors)` | largest difference per cycle over the transistors' first error, in percent |

The bandwidth is measured on the sampled loop, and it lies below the continuous loop gain's estimate
with a Tref/2 delay. At the planned values of the filter, 21 µA, a 200 MHz regulator pole and 200 ps of
divider delay, the edge model gives 11.5, 15.4 and 19.8 MHz at 12, 16 and 20 GHz/V, where the
continuous form gives 12.5, 17.4 and 23.2 MHz. The sampled loop's closed form in the tests agrees with
the edge model to 0.01%. These figures come from planned values, not from block simulations.

`benches/plot_noise.py` plots phase noise by source from a parameter file, for example
`python -m benches.plot_noise PARAMETERS.json 8 0.42 noise.png`.

## Control logic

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

A count is plausible inside the register range (6 to 15 by default). No plausible count, or a final band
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
| 0x6 | plausible low | rw | 6 | lowest plausible 10-cycle trim count |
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
| trim counts of 6 and 15, and of 5 and 16 | accepted at each edge of the plausible range, refused outside it (design review C1) |
| pump held off, oscillator 3.2% fast and 1.4% slow | never locked (design review R5 and C2) |
| band override two bands faster while locked | lost set, locked cleared |
| registers | reset values, write masks, read-only addresses, overrides skip the trim and the search, read-back |
| reset in the trim | outputs at reset values at once, registers reset, a full calibration and lock after release |
| rules on exact counts | 13 count patterns of the rules' tests, on which the RTL must choose exactly the rules' code, band and cal_fail |

`tests/cases/params_tt_handwritten.json` is hand-written from the typical-corner figures above, with an
assumed band step of 150 MHz and a trim window of every code, until the model bench writes measured
parameters at each corner. The model bench runs the lock sequence with `python -m benches.lock_run
PARAMETERS.json`, which prints `lock_time_ns`, from enable to the later of locked and the model's
phase error staying under 10 ps. With the hand-written file it locks in band 7 at trim_p 8 in 1760 ns
(model), against the specification's 2 µs, and the locked flag sets that time (the phase error settles
at 1500 ns). From the second start phase of the bench, band 7 (32.3 periods in the window) counts 33,
the search takes band 6, and the loop locks there at the same time.
## Divider bench

The div bench (`benches/div.py`, a command bench of `signoff/pll.toml`) runs at every corner. It takes
vmid from an operating point of pll_bias, then runs bias, regulator, ring (band 8) and splitter with vctrl
held at vmid for 3.2 ns. Band 8's output frequency is taken from the edges after 2 ns, and the tap's swing
and 10-90% edge times from the same window.

Every later run holds the divider chain alone, as it is placed in pll_core: the splitter, its outputs
loaded by a kit inverter and 20 fF each, cml_div4 with div_bias, cml2cmos, tspc_div4 and the kit buffer
on div_clk, with pll_bias for their bias. The splitter's input is a trapezoid with the tap's levels and edges, through 175 Ω/rscale like a
ring stage, and it starts at mid-swing so that the coupling capacitor starts at its running mean. The
divider starts from one of its four states set by initial conditions. Steps are 50 a cycle, and never
longer than 3 ps.

| Step | Runs | What is measured |
|---|---|---|
| trim | 16, one per trim_p code at trim_n 8, at band 8's vmid frequency | the count of div_clk over 10 reference cycles from the div_clk edges (0 when div_clk stops), and the code and window that the logic's rule in `pamring/rules.py` picks |
| f_min, f_max | 6 for each edge at the chosen code | bisection between band 8's vmid frequency and 2.5 GHz or 24 GHz. A frequency divides when every CML output period is 4 input periods and every div_clk period 16, within 3% and 2%. The far end is run first, and the figure is the frequency nearest the edge that divided. When the far end divides, the figure is that end and the bench says so. The bisection assumes a single edge on each side, and no frequency between the ends is run unless the bisection picks it. |
| start-up | 1 | the supply, iref and the trim codes ramp from 0 in 1 ns with no initial condition, the tap-level input runs from time zero, and the run holds 160 input cycles after the ramp. startup_cycles counts input cycles from time zero to the div4 edge from which every period is 4 input cycles to the end (at least 12 periods). |

A corner where no trim code is accepted, where the chosen code does not divide, or where div4 does not
start within the run fails the bench. The chain runs and the trim sweep are in `pamring/divider.py`, with
tests in `tests/test_divider.py`, so that the model and loop benches can call the same sweep.

The start-up limit comes from the logic's start step. It holds preset for 96 reference cycles (240 ns)
before the trim counts div_clk, and band 8 runs at 5.12 GHz or more at vmid at every corner, so the step
holds at least 1228 input cycles. One div_clk period (16 cycles) is left for the TSPC stages, and the
project row holds startup_cycles to 1200. The start-up run holds only 160 input cycles after the ramp, so
a divider that starts later than that fails the bench even where the row would allow it.

| Figure | tt | ss | ff |
|---|---|---|---|
| vmid (V) | 0.4238 | 0.4141 | 0.4304 |
| band 8 at vmid (GHz) | 6.565 | 5.684 | 7.891 |
| tap low, high (V) | 0.042, 0.380 | 0.057, 0.355 | 0.034, 0.396 |
| tap rise, fall, 10-90% (ps) | 49.5, 47.3 | 57.7, 54.5 | 40.5, 39.1 |
| count at every trim_p code | 10 | 8 | 12 |
| trim_code, window | 8, 0-15 | 8, 0-15 | 8, 0-15 |
| f_min_ghz | 2.5 (end divides) | 2.5 (end divides) | 2.5 (end divides) |
| f_max_ghz | 22.91 | 14.27 | 24 (end divides) |
| startup_cycles | 49 | 81 | 40 |
| CPU of the trim runs, edge runs, start-up run (s), first run | 178, 120, 39 | 227, 136, 37 | 166, 38, 34 |
| CPU of the bench (s), first run | 341 | 404 | 241 |
| CPU of the trim runs, edge runs, start-up run (s), second run | 192, 96, 35 | 295, 121, 30 | 137, 35, 42 |
| CPU of the bench (s), second run | 328 | 450 | 218 |

The bench misses its budget of 4 CPU-minutes at tt and ss. Each chain run takes 10 to 14 s for about
3000 steps, nearly all of it in the BSIM-CMG device loads, and the 16 trim runs alone take about 3 minutes.
The same 16 trim runs at ff took 228 s in an earlier run on the same machine, so these times move by
up to 40% with the machine's load. The divider starts from the supply ramp at every corner with the 0.2 fF
start capacitor of cml_div4 as it is.
## Model parameter bench

The blocks bench (`benches/blocks.py`, a command bench of `signoff/pll.toml`) measures the parameters of
the loop model on the schematic at one corner, with the functions of `pamring/blocks.py`. Each function
takes the corner (and the band, control voltage or codes it needs) and returns numbers in SI units, so the
model bench can call the same functions at its own operating point. The extraction arithmetic is in
`pamring/extract.py`, with tests in `tests/test_extract.py`. The bench runs at band 8, vctrl 0.42 V, Icp
code 1 and trim 8/8, and prints its figures as `signoff sim signoff/pll.toml blocks --corner tt`.

| Function | Returns |
|---|---|
| `pump(corner, vctrl_noise=0.42, noise_code=1)` | up, dn and leakage currents for codes 0 to 3 at 0.35, 0.42, 0.50 V and vctrl_noise; output current noise with both sources on (white A²/Hz, corner Hz) |
| `regulator(corner, band, vctrl=0.42)` | gain, offset, −3 dB frequency and peaking of vctrl to vring, supply rejection at 100 MHz, output noise (white V²/Hz, corner Hz), the ring's load currents |
| `divider_delay(corner, trim_n=8, trim_p=8, vring=0.42, f_out=6.4e9)` | clk_out rising edge to div_clk at the PFD (s), with the delay of each stage |
| `phase_detector(corner)` | overlap of up and dn in lock, phase_bad window for each sign and their mean, the offsets that set phase_bad (s) |
| `ring_phase_noise(corner, band, vring)` | ring_white, ring_flicker, the ISF (phases, shift per charge, Γ, Γrms, Γdc, qmax) and the node noise at each bias point |
| `ring_current(corner, band, vring)` | mean current from vring (A) and frequency (Hz) of a 3 ns free run |
| `measure_all(corner, band=8, vctrl=0.42, code=1, trim_n=8, trim_p=8)` | every result above at one operating point, the ring on the regulator's output at vctrl |
| `model_fields(corner, results, code=1)` | the measured fields under the names of the model's Parameters and NoiseSources |

The bench prints the fields of `model_fields` as model_NAME, with a unit suffix where the name carries
none (model_icp_up_a, model_window_s, model_ring_white_rad2hz).

| Block | Testbench |
|---|---|
| pll_cp | pll_bias and the pump, output held by a source at 0.35, 0.42 and 0.50 V, with up, dn, neither or both held on, at every current code (operating points) |
| pll_cp noise | .noise of the current into the holding source with up and dn both on, at code 1 and 0.42 V |
| pll_ldo | pll_bias and the regulator, loaded by the ring's mean current from three 3 ns free runs at vring 0.33, 0.42 and 0.52 V, interpolated in vring; DC sweep, AC from vctrl and from vdd, .noise at vring |
| divider chain | splitter driven at tap level (6.4 GHz, 0.09 to 0.91 of vring) through 175 Ω, CML divide-by-4, CML-to-CMOS, TSPC divide-by-4 and the kit buffer into 1 fF; the delay is walked back stage by stage from each div_clk edge to a clk_out rising edge |
| pll_pfd | both inputs through kit buffers, the pump as load, one offset between the edges per cycle; the overlap from coincident edges, and the phase_bad threshold from a coarse run and a run that splits its bracket in three |
| pll_ring | 20 charge kicks of 1% of qmax on ring2, one every third cycle, compared with an unkicked run edge by edge; .noise of the short-circuit current into ring2 with tap, ring2 and ring3 held at 12 bias points of one cycle |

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

The three nodes are taken as alike and independent. At tt a run at 0.25 ps changed ring_white by 0.35%,
Γrms by 0.2%, Γdc by 4% and ring_flicker by 8% against the 0.5 ps of the bench, and kicks of 2% of qmax
rather than 1% changed ring_white by 0.1% and ring_flicker by 12%. The flicker part rests on the small
mean of an ISF whose halves nearly cancel, so it is known only to about 20%. It stays far below the white
part (a phase noise corner of 5 to 480 Hz).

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
Single runs outside the bench at trim_p 8 divided at 1.5 GHz at tt and ss, so the lower edge lies well
below the search's lower end. Both runs in the table are `signoff sim` of the same bench on one thread,
with equal figures. The bench misses its
budget of 4 CPU-minutes at tt and ss. Each chain run takes 9 to 18 s for about 3000 steps, nearly all of
it in the BSIM-CMG device loads, and the 16 trim runs alone take 2.3 to 4.9 minutes. The times move by
up to 30% between runs of the same deck with the load of the shared machine. The divider starts from the supply ramp at every corner with the 0.2 fF
start capacitor of cml_div4 as it is. With a 20 ns ramp at ss, run once outside the bench, div4 divided
for good from input cycle 105, before the ramp had ended (114 cycles).

Junction areas were tried once at tt, in a copy of the netlists that is not kept. The output devices of
the latch (N2a, N2b, N3a, N3b) and of the splitter (the four output drivers) took adeo and aseo of 27 nm by
27 nm per fin and pdeo and pseo of 54 nm per fin. The upper edge at trim_p 8, bisected to 17 MHz from the
bench's last bracket, lay between 23.353 and 23.370 GHz with and without them, and both divided at the
bench's lower end of 2.5 GHz. Neither figure moved by 1%. The kit's model cards carry no junction
parameters, so these areas meet BSIM-CMG's small default junction capacitance.

## Tools

The project needs:

- `signoff`, the sign-off command of this machine. It is the project's sign-off, and its last line gives
  the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
  pending list.
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT` (models, BSIM-CMG OSDI and cell netlists).
- Python 3 with numpy, pytest, matplotlib and cocotb, installed into `.venv` from `requirements.txt`.
- Icarus Verilog 13 for the logic bench, and Yosys with its built-in slang front end for the synthesis check.

## Commands

Each command sets up `.venv` first.

```
make lock     # the closed transistor loop at the typical corner, and doc/lock_tt.png
make tuning   # the vco bench at tt, ss and ff, and doc/tuning.png
make test     # the unit tests, then signoff run signoff/pll.toml
```

`make startup` runs the preset settling of bias and filter at the slow corner, and `.ci/run` installs what
CI needs and calls `make test`.

The logic bench runs alone with `signoff sim signoff/pll.toml logic`. The RTL must synthesise with
`yosys -p "read_slang rtl/*.sv; synth -top pll_ctrl"` and infer no latch.
