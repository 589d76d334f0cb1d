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
| Phase error over the last 8 reference cycles, closed loop | ≤ 10 ps | 3.99 ps | tt | schematic | loop bench |
| Supply power of the core in lock | ≤ 20 mW | 1.56 mW | tt | schematic | loop bench |
| Reference spur at the output in lock | ≤ −35 dBc | −60.3 dBc | tt | schematic | loop bench |
| Frequency error of the preset state (project row) | ≤ 10 MHz | 0.067 MHz | tt | schematic | loop bench |
| vctrl less vmid 240 ns after preset (design review R6) | within 2 mV | −0.42 mV | ss | schematic | startup bench (`make startup`) |

![Phase error at the PFD after the reference step, closed transistor loop at tt](doc/lock_tt.png)

The plot is made by `make lock` (`benches/plot_lock.py`) from the loop bench's `phase_error.csv` of the
same run. The reference is set 100 ps late against the free run's first div_clk edge, and the first edge
pair compared in the closed run is 91 ps apart rather than 100 ps. The free run that predicts that edge
holds no PFD on div_clk. The loop overshoots to 12 ps at 40 ns and ends at 2.8 ps. Band 8 locks at vctrl 0.413 V.
The plot and these figures of its course are from the earlier run with the kit-cell PFD, and the plot has not
been redrawn for the transistor PFD, whose run gave the figures in the table.

At ss and ff the loop bench stops in its free-running search. At ss the divider chain does not divide at
band 8 and vctrl 0.35 V (the ring runs near 4.6 GHz there), and at ff one operating point of the search
fails to converge. The blocks have been brought up at the typical corner only, so the rows at those corners
stand in the pending list.

Two first-cut budgets of the plan were missed in the block testbenches used during design, which are not
kept in the project: the regulator's dropout is 132 mV at tt against 115 mV, and the splitter's delay is
25.4 ps at vring 0.35 V and 5.2 GHz against 25 ps. Neither is a row of the specification.

The rows that are not met or not built yet are listed in `signoff/pending`, each with its reason, and CI
prints that list. The control logic, the loop model, the remaining benches (vco, div, divmc, model, ripple)
and the corner runs are later work.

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
