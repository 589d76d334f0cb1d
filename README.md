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

Figures come from the runs named beside them. Every figure here is from the schematic: the blocks'
transistor netlists with the kit's models, estimated wire loads (0.15 fF on every net) and ideal resistors
and capacitors. No layout is drawn on this kit, so nothing here is extracted, and no figure comes from the
model yet.

| Row | Limit (specification) | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| Phase error over the last 8 reference cycles, closed loop | ≤ 10 ps | 2.80 ps | tt | schematic | loop bench |
| Supply power of the core in lock | ≤ 20 mW | 1.57 mW | tt | schematic | loop bench |
| Reference spur at the output in lock | ≤ −35 dBc | −61.0 dBc | tt | schematic | loop bench |
| Frequency error of the preset state (project row) | ≤ 10 MHz | 0.067 MHz | tt | schematic | loop bench |
| vctrl less vmid 240 ns after preset (design review R6) | within 2 mV | −0.42 mV | ss | schematic | startup bench (`make startup`) |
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
prints that list. The control logic, the loop model, the remaining benches (vco, divmc, model, ripple)
and the loop's corner runs are later work.

## Blocks

| Block | File | Function |
|---|---|---|
| pll_bias | spice/pll_bias.sp | iref mirror into nbias and pbias, and vmid (a mirrored iref times a resistor) |
| pll_pfd | spice/pll_pfd.sp | two kit resettable flip-flops with a delayed NAND reset, and the phase_bad bit |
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

At tt the closed run of 160 ns took 1551 s of CPU in one run and 1831 s in the clean-clone CI run of the
same deck (24.2 and 28.6 s per simulated reference cycle). The whole bench, with its six free runs, took
1719 s and 1989 s (28.7 and 33.2 minutes) on one thread. The settling run on the whole transistor deck
therefore sits at the 30-minute limit at the typical corner and does not fit it reliably. The corners will
take the fallback pair of the plan (a settling run with a behavioural oscillator and dividers fitted at the
corner, and ten reference cycles on transistors alone), which is not built yet and stands in the pending
list. The 18 kit cells of the PFD carry the kit's parasitic networks and hold 174 of the core's 379
transistors, which sets most of this time.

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
- Python 3 with numpy, pytest and matplotlib, installed into `.venv` from `requirements.txt`.

## Commands

Each command sets up `.venv` first.

```
make lock     # the closed transistor loop at the typical corner, and doc/lock_tt.png
make test     # the unit tests, then signoff run signoff/pll.toml
```

`make startup` runs the preset settling of bias and filter at the slow corner, and `.ci/run` installs what
CI needs and calls `make test`.
