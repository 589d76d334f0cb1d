# pamringclock

pamringclock is a 6.4 GHz clock PLL for the PHY of a wide stacked-memory interface, delivered as
transistor-level IP on ASAP7 0.7 V FinFETs. It multiplies a 400 MHz reference by 16. The oscillator is a
three-stage inverter ring on its own regulated supply, with binary capacitor bands for coarse tuning. The first
feedback divider is a direct divide-by-4 of four dynamic CML latches whose PMOS loads carry the clock, as in
"A Tunable 30–124 GHz Frequency Divider-by-4 in 22 nm FDSOI CMOS" (Section II), without its inductive
peaking. It is a pre-layout design on the kit's predictive models, and every circuit is hand-written SPICE.
The load modulation is what makes the divider divide. On the schematic, started in one of its dividing
states, it keeps dividing from 1.0 to 22.9 GHz at tt with the clock on its load gates and nowhere from 0.5 to
30 GHz with those gates tied to vb_p, and with the ring's tap held it oscillates on its own (5.82 GHz at its
output at tt and trim_p 8), so a stopped ring still gives a div_clk, which the band search refuses (`make
divider-study` at commit b811b2e, datasheet section Divider technique). From rest it is started at the start
step's frequency (row div_startup), and from rest at fast devices, 105 °C and 0.665 V it was seen failing to
start at 4.5 GHz.

```
ref_in ─► refbuf ─► pll_pfd ─up/dn─► pll_cp ─► pll_filter (R, C1 ║ C2) ─vctrl─► pll_ldo ─vring─► pll_ring (3 stages, 4-bit bands)
                     ▲   │ phase_bad                ▲ preset buffer from vmid                         │ tap
                     │   │                                                                            ▼ AC-coupled
          tspc_div4 ◄─ cml2cmos ◄─ cml_div4 (4 dynamic latches, vb_n, vb_p) ◄── clk, clkb ── pll_splitter ─► clk_out, clkb_out
               │ div_clk 400 MHz
 pll_bias: iref mirror ─► nbias, pbias, vmid     div_bias: trim_n, trim_p ─► vb_n, vb_p
 iptat ─► pll_cp's reference diode, beside pbias's feed
```

The pump's reference is three quarters a current proportional to absolute temperature (iptat) and one quarter
iref, because the oscillator's gain at the locking band falls with temperature about as absolute temperature
rises. vmid, at which the logic searches the band, comes from resistors onto a diode, so it falls with
temperature and follows only part of a change of vdd (0.457 V at ff and −40 °C, 0.429 V at ff and 105 °C,
0.396 V at ff, 105 °C and 0.665 V, in the model bench of the CI run at commit b967fa4, schematic). A strong
ring therefore locks lower on its curve, where its gain has not flattened. The loop's bandwidth then stays
inside 12 to 30 MHz over the specification's ranges ([Loop model](doc/model.md), Bandwidth over the
specification's ranges).

| pll_core input | Requirement of the integrator |
|---|---|
| vdd, vss | 0.7 V ± 5% |
| iref | 10 µA into the pin, a bandgap voltage over a resistor of the loop filter's kind (10 µA/rscale) |
| iptat | 10 µA·T/298.15 K into the pin, a voltage proportional to absolute temperature over a resistor of the loop filter's kind (8.0 µA at −40 °C and 12.7 µA at 105 °C with nominal resistors) |
| ref_in | 400 MHz CMOS reference |

The other ports are in the [Datasheet](doc/datasheet.rst). Every bench drives iptat from a behavioural
source whose value follows the deck's own temperature (`pamring.spice.IPTAT`).

## Getting started

On a fresh machine of this kind, with the tools listed below, two commands run the main job and the tests.
Each sets up `.venv` from `requirements.txt` first.

```
make lock   # the loop bench at tt, and doc/lock_tt.png
make test   # the unit tests, then signoff run signoff/pll.toml
```

`make lock` runs `signoff sim signoff/pll.toml loop --corner tt --out build/signoff/lock`. The bench
calibrates the loop at tt, settles the whole transistor core from its own lock after a 100 ps step of the
reference until its stopping rule holds, and then runs the settled core on with 5 mVpp of 100 MHz ripple
on its supply. Its run folder `build/signoff/lock/spec/loop/tt/` holds the decks and logs,
`command.log` with the printed figures, `parameters.json` and `phase_error.csv`, and the plot of that series
is written to `doc/lock_tt.png`. The bench took 1143 CPU-seconds at tt in the CI run at commit
753ec32 ([CPU time](doc/cpu.md)).

`make test` runs the unit tests (`pytest -q tests`) and then `signoff run` on the whole configuration, which
writes `report.json`, `spec/values.csv` and every bench's run folder into `build/signoff/pll/`, and the
commit and dates of the run into `build/signoff/pll.record`. CI runs `bash .ci/run`, which installs the
system packages that are missing, prints the open items of `signoff/pending` and calls `make test`. The
other targets are listed in [Commands](doc/commands.md).

![Phase error at the PFD after the 100 ps reference step, whole transistor core at tt, with the model](doc/lock_tt.png)

The lock plot is drawn by `make lock` (`benches/plot_lock.py`) from the `phase_error.csv` of the loop
bench at tt. The one here is drawn from that file of the clean-clone CI run at commit 753ec32. It is the
whole transistor core (pll_core, every block in transistors) settling a 100 ps step of the reference from
its own lock, where the pump-off cycles ran 0.10 MHz from 6.4 GHz, against the model started at the same
frequency with the same first error of −100.9 ps. The transistors overshoot to 13.4 ps at cycle 19 and the
model to 11.0 ps at cycle 21, and the bench's stopping rule ended the settling at cycle 80 (its last 32
cycles under 10 ps and its last eight within 5 ps, here 4.8 ps). The largest difference, 4.6 ps of the
step at cycle 11, is the 4.6% of row model_agreement.

## Results

Every figure at 0.15 fF is from the clean-clone run of `bash .ci/run` at commit b967fa4 (the CI run in [CPU
time](doc/cpu.md)), which ended SIGNOFF OPEN: 56 of 58 spec items and 4 of 4 faults. The two missed items are
the supply ripple rows ripple_sweep_jitter and ripple_model_agreement, both in signoff/pending. Since the run
at commit 753ec32 the ring's flicker is taken device by device, the model bench reports the supply ripple over
frequency, vmid comes from resistors onto a diode, and the model's bandwidth and phase margin at fast devices,
105 °C and 0.735 V are a third pair of crossing rows beside slow-cold and fast-hot-low.
Transistor figures are from the schematic: the blocks' transistor netlists with the kit's models, estimated
wire loads (0.15 fF on every net) and ideal resistors and capacitors. No analog layout is drawn on this kit,
so nothing analog is extracted, and the doubled wire load (0.3 fF on every net) stands in for it. The 0.3 fF
column is empty, because `make wires` was last run on commit a521e8d (doc/wire_study.rst, pending row
wire-study-current). The coremc bench alone ran at 0.3 fF at commit 898ac78 and met all eight of its rows
(mismatch_bandwidth_low 14.44 MHz). Model figures come from the loop model with parameters that block benches
measured at the same corner in the same run. The logic's figures come from its RTL in Icarus, and the flow's
from the routed layout of that RTL. At tt with 0.735 V and 105 °C, inside the ranges but at no corner, the
model bench read 16.24 MHz and 65.5° (model, `signoff sim` at commit b967fa4). At fast devices with passives
+20% the bandwidth reads 11.25 MHz, and 7.12 to 7.67 MHz at 105 °C (model, `signoff sim` at commit b967fa4,
pending row bandwidth-passives-high), and two more passive crossings stop their benches (doc/crossings.rst).
The datasheet (doc/datasheet.rst) gives every row with its margin and mismatch figure, the phase noise, jitter
transfer and pump matching by corner, the jitter by source and the power by block.

<!-- the results table is written by make datasheet, and edits to it are lost -->
| Row | Limit | tt | ss | ff | 0.3 fF, worst corner | Status | Shown by | Bench |
|---|---|---|---|---|---|---|---|---|
| out_low | ≤ 5.2 GHz | 3.182 | 2.754 | 3.87 |  | met | schematic | vco |
| out_high | ≥ 6.8 GHz | 10.63 | 9.349 | 11.9 |  | met | schematic | vco |
| band_overlap | ≥ 20 % | 79.08 | 71.46 | 85.55 |  | met | schematic | vco |
| div_low | ≤ 4.5 GHz | 2.5 | 2.5 | 2.5 |  | met | schematic | div |
| div_high | ≥ 8 GHz | 22.89 | 14.06 | 24 |  | met | schematic | div |
| div_mismatch_low | ≤ 4.5 GHz | 2.5 |  |  |  | met | schematic | divmc |
| div_mismatch_high | ≥ 8 GHz | 19.57 |  |  |  | met | schematic | divmc |
| jitter | ≤ 4 ps | 1.571 | 2.151 | 1.236 |  | met | model | model |
| jitter_stretch | ≤ 3 ps | 1.571 | 2.151 | 1.236 |  | met | model | model |
| ref_spur | ≤ -35 dBc | -64.32 | -56.98 | -58.62 |  | met | schematic | loop |
| ripple_jitter | ≤ 3 ps | 0.5289 | 0.627 | 0.3795 |  | met | schematic | loop |
| bandwidth | 12 to 30 MHz | 17.8 | 23.35 | 15.61 |  | met | model | model |
| phase_margin | ≥ 55 deg | 65.52 | 59.19 | 64.82 |  | met | model | model |
| lock_time | ≤ 2000 ns | 1618 | 1715 | 1590 |  | met | RTL and model | model |
| power | ≤ 20 mW | 1.735 |  |  |  | met | schematic | loop |
| lock_typical | ≤ 10 ps | 4.777 |  |  |  | met | schematic | loop |
| lock_corners | ≤ 10 ps | 4.777 | 1.334 | 3.101 |  | met | schematic | loop |
| model_agreement | ≤ 20 % | 4.615 | 2.964 | 2.816 |  | met | schematic and model | loop |
| logic_bench | ≤ 0 | 0 |  |  |  | met | RTL and model | logic |
| logic_reset | ≤ 0 | 0 |  |  |  | met | RTL and model | logic |
| route_violations | ≤ 0 | 0 |  |  |  | met | routed layout of the RTL | flow |
| setup_slow | ≥ 0 ns | 0.2884 |  |  |  | met | routed layout of the RTL | flow |
| hold_slow | ≥ 0 ns | 0.06277 |  |  |  | met | routed layout of the RTL | flow |
| setup_fast | ≥ 0 ns | 0.9504 |  |  |  | met | routed layout of the RTL | flow |
| hold_fast | ≥ 0 ns | 0.02437 |  |  |  | met | routed layout of the RTL | flow |
| loop_start_error (project) | ≤ 10 MHz | 0.1224 | 1.046 | 0.4833 |  | met | schematic | loop |
| bandwidth_typical (project) | 12 to 30 MHz | 17.8 |  |  |  | met | model | model |
| lock_cases (project) | ≤ 0 checks | 0 | 0 | 0 |  | met | RTL and model | model |
| startup_vctrl (project) | ≤ 2 mV | 0.4092 | 0.7468 | 0.7329 |  | met | schematic | startup |
| loop_ten_count (project) | 10 edges | 10 | 10 | 10 |  | met | schematic | loop |
| loop_ten_correction (project) | ≥ 0 % | 102.1 | 102.7 | 97.73 |  | met | schematic | loop |
| div_startup (project) | ≤ 1200 cycles | 110 | 143 | 116 |  | met | schematic | div |
| div_trim_search (project) | 1 | 1 | 1 | 1 |  | met | schematic | div |
| vdd_bounce (project) | ≤ 35 mV | 1.94 | 1.526 | 2.296 |  | met | schematic | loop |
| ripple_sweep_jitter (project) | ≤ 3 ps | 5.577 | 9.634 | 2.147 |  | not met | model | model |
| ripple_model_agreement (project) | -30 to 30 % | -55.68 | -62.86 | -48.72 |  | not met | schematic | loop |
| drift_vctrl_low (project) | ≥ 0.35 V | 0.4146 | 0.3942 | 0.4276 |  | met | schematic | drift |
| drift_vctrl_high (project) | ≤ 0.5 V | 0.4542 | 0.4423 | 0.4566 |  | met | schematic | drift |
| drift_divides (project) | ≥ 1 | 1 | 1 | 1 |  | met | schematic | drift |
| drift_bandwidth_low (project) | ≥ 12 MHz | 16.53 | 22.66 | 13.45 |  | met | model | drift |
| drift_bandwidth_high (project) | ≤ 30 MHz | 17.35 | 23.3 | 15.59 |  | met | model | drift |
| drift_phase_margin (project) | ≥ 55 deg | 65.28 | 59.22 | 63.65 |  | met | model | drift |
| mismatch_spur (project) | ≤ -35 dBc | -59.14 |  |  |  | met | schematic, behavioural oscillator and dividers | coremc |
| mismatch_bandwidth_low (project) | ≥ 12 MHz | 14.58 |  |  |  | met | model | coremc |
| mismatch_bandwidth_high (project) | ≤ 30 MHz | 21.18 |  |  |  | met | model | coremc |
| mismatch_phase_margin (project) | ≥ 55 deg | 64.17 |  |  |  | met | model | coremc |
| mismatch_vctrl_low (project) | ≥ 0.35 V | 0.4255 |  |  |  | met | schematic | coremc |
| mismatch_vctrl_high (project) | ≤ 0.5 V | 0.4482 |  |  |  | met | schematic | coremc |
| mismatch_phase_offset (project) | ≤ 100 % | 35.53 |  | 53.51 |  | met | schematic | coremc |
| mismatch_phase_bad (project) | ≤ 0 cycles | 0 |  |  |  | met | schematic, behavioural oscillator and dividers | coremc |
| phase_bad_level (project) | ≤ 0.07 V | 0.002005 | 0.001518 | 0.002747 |  | met | schematic | loop |
| out_low_fast_hot (project) | ≤ 5.2 GHz |  |  | 4.946 |  | met | schematic | vco |
| bandwidth_slow_cold (project) | 12 to 30 MHz |  | 22.69 |  |  | met | model | model |
| phase_margin_slow_cold (project) | ≥ 55 deg |  | 61.39 |  |  | met | model | model |
| bandwidth_fast_hot_low (project) | 12 to 30 MHz |  |  | 15.44 |  | met | model | model |
| phase_margin_fast_hot_low (project) | ≥ 55 deg |  |  | 63.96 |  | met | model | model |
| bandwidth_fast_hot_high (project) | 12 to 30 MHz |  |  | 13.47 |  | met | model | model |
| phase_margin_fast_hot_high (project) | ≥ 55 deg |  |  | 63.66 |  | met | model | model |
| flow_utilization (project) | ≤ 100 % | 31 |  |  |  | met | routed layout of the RTL | flow |
<!-- end of the results table -->

The regulator's closed-loop pole (vctrl to vring) and the phase margin of its own loop, opened at the
feedback gate, are measured by the model bench at each corner's lock band and voltage, beside the loop's
phase margin and jitter from the model. Figures are from the CI run at commit b967fa4, on the schematic for
the regulator and from the model for the loop.

| Figure | tt | ss | ff |
|---|---|---|---|
| regulator pole (MHz) | 360.2 | 152.4 | 766.4 |
| regulator's own phase margin (°) | 75.4 | 82.7 | 66.3 |
| loop phase margin (°) | 65.5 | 59.2 | 64.8 |
| integrated jitter, 10 kHz to 100 MHz (ps rms) | 1.57 | 2.15 | 1.24 |
| of it from the regulator (ps rms) | 0.57 | 0.84 | 0.44 |

The ring's white phase noise in the model is an estimate from an impulse sensitivity and `.noise` at bias
points of one cycle. `make ringnoise` measures it from the edges of seeded transient runs in which every
stage device, stage resistor and switched-in band switch carries a noise current sized from its own `.noise`
density ([Benches](doc/benches.md), Ring phase noise in transient). Eight runs of 1200 cycles at each
corner's lock band and vring gave the transient figures at commit e86d890, on the schematic, with
RINGNOISE_MODEL set to the model bench folders of the clean-clone CI run at commit 753ec32. The model's
figures are from `blocks.ring_phase_noise` at the same band and vring, before and after the node noise was
taken at the harmonics of the oscillation (commit 8e8bab0, Loop model).

| L(1 MHz) of the ring (dBc/Hz) | tt | ss | ff |
|---|---|---|---|
| transient, mean of eight runs (± spread of the mean) | −83.53 ± 0.29 | −79.49 ± 0.21 | −86.77 ± 0.20 |
| model, node noise from 10 kHz to 100 MHz (commit 753ec32) | −83.90 | −80.39 | −86.94 |
| model, node noise at the harmonics (commit 8e8bab0) | −83.20 | −79.45 | −86.44 |
| transient without the band switches' sources | −84.37 ± 0.28 | −80.29 ± 0.21 | −87.71 ± 0.23 |

The transient runs took 2125, 2064 and 2285 CPU-seconds at tt, ss and ff, two ngspice runs at a time. The
last row adds RINGNOISE_FLAGS=--without-switches (commits 18d5c08 at ss and bf99fde at tt and ff, 2158,
2252 and 2443 CPU-seconds). The band switches reach the nodes through the band capacitors, mostly above the
band in which the model first fitted its node noise, and add 0.8 to 0.9 dB at every corner. With the node
noise at the harmonics the model lies within 0.35 dB of the transient at every corner.

The bias and the pump are sized for matching (long mirrors in strong or moderate inversion, and vmid from
resistors onto a 64-fin diode), the regulator's input pair is wide and its tail saturated, and the core mismatch
bench (coremc) meets its rows at tt and ff. The [Datasheet](doc/datasheet.rst) gives the mismatch figures.

## CPU time

The clean-clone CI run at commit b967fa4 (empty HOME, CI=true, timed with `/usr/bin/time -v`) took 46 minutes
58 seconds of wall time on this machine's 8 cores and 16398 CPU-seconds (273 CPU-minutes), with the spec check
2356 s and the faults 437 s of wall time. It keeps the 50 minutes of wall time on 8 cores, but it does not
keep the plan's 170 CPU-minutes, and its 2-core arithmetic (about 35 s of set-up and unit tests, half of
about 15,926 spec CPU-seconds and the fault stage's 437 s, about 141 minutes) does not keep the 100 minutes
that CI allows on 2 cores (pending row cpu-budget). It was not run on 2 cores. A clean clone of commit
6c3be04, before the diode under vmid and the new crossing rows, took 43 minutes 6 seconds and 14659
CPU-seconds (244 CPU-minutes) on the same machine, where the run at commit d67fec6 took 10363 CPU-seconds on
an earlier one. The crossing rows at fast devices, 105 °C and 0.735 V add one model run, and benches whose
decks did not change moved by up to 15% between the two runs here. Each figure below is the bench's own CPU
time in seconds in the run at commit b967fa4 (bench_cpu_s, the flow's flow_cpu_s). [CPU time](doc/cpu.md)
gives the run at commit 6c3be04 beside it. A second clean-clone CI run, at commit 575b07c after changes to
documents and to the datasheet's sentences alone, printed the same figures for every row and took 38 minutes
47 seconds and 13623 CPU-seconds (227 CPU-minutes), also over the 170.

| Bench | tt | ss | ff |
|---|---|---|---|
| vco | 155 | 138 | 185 |
| vco at ff, 105 °C, 0.665 V (row out_low_fast_hot) | | | 181 |
| div | 314 | 313 | 295 |
| divmc (four workers) | 897 | | |
| model | 456 | 455 | 429 |
| model at ss, −40 °C, and at ff, 105 °C, 0.665 V (crossing rows) | | 489 | 453 |
| model at ff, 105 °C, 0.735 V (crossing rows) | | | 447 |
| loop (with the supply ripple) | 1816 | 1435 | 1768 |
| coremc (four workers) | 2366 | | 588 |
| drift | 543 | 622 | 548 |
| flow (no corners, four threads) | 571 | | |

The startup deck and the logic bench print no CPU figure of their own.

## Documents

- [Datasheet](doc/datasheet.rst) gives every row with its margin and mismatch figure, the jitter by source
  and the power by block.
- [Blocks](doc/blocks.md) lists the circuits with their files and the ports of pll_core, and sizes the
  supply decoupling.
- [Benches](doc/benches.md) describes what each bench runs, the calibration and the whole settling of the
  loop bench, followed by the notes and figures of every bench.
- [Loop model](doc/model.md) describes the edge-by-edge model and its functions, the phase noise by source
  and the edge jitter of the divider path and the PFD.
- [Control logic](doc/logic.md) gives the ports, sequence and registers of pll_ctrl, and the cases of the
  logic bench.
- [Logic flow](doc/flow.md) covers the OpenROAD flow of pll_ctrl with its constraints, timing and layout.
- [CPU time](doc/cpu.md) gives the CPU time of every bench and planted fault in the CI run.
- [Planted faults](doc/faults.md) lists the faults that `signoff run` must catch.
- [Commands](doc/commands.md) lists the make targets and the commands for one bench and for synthesis.
- [Design failures](doc/failures.rst) records each failure seen in simulation, its cause and its fix.
- [Design review](doc/design_review.rst) gives each fault found in the plan, the case that shows it and its
  correction.
- [Doubled wire load](doc/wire_study.rst) and [Crossings of the specification's ranges](doc/crossings.rst)
  are written by `make wires` and `make crossings`.

## Tools

The project needs:

- `signoff`, the sign-off command of this machine. It is the project's sign-off, and its last line gives
  the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
  pending list.
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT` (models, BSIM-CMG OSDI and cell netlists).
- Python 3 with numpy, pytest, matplotlib and cocotb, installed into `.venv` from `requirements.txt`.
- Icarus Verilog for the logic bench (13 on this machine; `.ci/run` installs Debian's where it is missing),
  and Yosys with its built-in slang front end for the synthesis check.
- OpenROAD (26Q2 here) and the OpenROAD flow scripts under `$FLOW_HOME` for the flow bench, and KLayout's
  Python module (in `$PYTHON_EXE` here) for `make layout`.

## Open items

The rows that are not met or not built yet are listed in `signoff/pending`, each with its reason, and CI
prints that list. Every row of the specification is met at each of its corners. The CI run at commit
b967fa4 ends SIGNOFF OPEN, because the two project rows on supply ripple over frequency are missed and
pending. The project's open items are these.

| Item | Reason |
|---|---|
| bandwidth-passives-high | 11.25 MHz at ff with passives +20%, a crossing of the ranges that no corner runs, where the search picks band 11, and 7.12 to 7.67 MHz with the same passives at 105 °C |
| filter-fit-passives-low | the model bench stops at ss with passives −20%, where the loop filter's fit with the rebuilt regulator's load is 7.0% off |
| div-passives-high | the div bench's first chain run stops on node iref at ff with passives +20% |
| spur-window | ref_spur's 32-cycle window holds the overshoot's return at ss (−57.0 dBc in the CI run at commit b967fa4, and −54.1 dBc with −66.6 over the last 16 cycles at commit 7f0e8e3) |
| lock-time-margin | lock_time keeps less than 20% of its 2 µs at ss (1715 ns in the CI run at commit b967fa4) |
| coremc-cpu, flow-cpu | coremc takes about 1794 CPU-seconds over its corners and the flow 431, against the plan's 1200 and 360 |
| coremc-deck-start | coremc's behavioural deck still starts with uic, so its forty-cycle figures hold the start |
| wire-study-current | the doubled wire load study was last run whole at commit a521e8d; coremc alone met every row at 0.3 fF on this design |
| crossings-startup-passives | signoff refuses the start-up deck at the two passive crossings (a tool row), and the crossings script's own runs stand in |
| ripple_sweep_jitter, ripple_model_agreement | the model's ripple jitter for 5 mVpp peaks at 2 to 5 MHz through the band gates (9.63 ps at ss), and at 100 MHz it reads 49 to 63% below the transistors' |
| ripple-sweep-run | `make ripple-sweep` has not run |
| splitter-coupling-load | the splitter's coupled input has not been run with 2 fF more |
| cpu-budget | the whole `signoff run` takes more than the plan's 170 CPU-minutes |
