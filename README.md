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

## Getting started

On a fresh machine of this kind, with the tools listed below, two commands run the main job and the tests.
Each sets up `.venv` from `requirements.txt` first.

```
make lock   # the loop bench at tt, and doc/lock_tt.png
make test   # the unit tests, then signoff run signoff/pll.toml
```

`make lock` runs `signoff sim signoff/pll.toml loop --corner tt --out build/signoff/lock`. The bench
calibrates the loop at tt and then settles the whole transistor core after a 100 ps step of the reference
until its stopping rule holds. Its run folder `build/signoff/lock/spec/loop/tt/` holds the decks and logs,
`command.log` with the printed figures, `parameters.json` and `phase_error.csv`, and the plot of that series
is written to `doc/lock_tt.png`. The bench took 1371 CPU-seconds at tt in the CI run at commit
a521e8d ([CPU time](doc/cpu.md)).

`make test` runs the unit tests (`pytest -q tests`) and then `signoff run` on the whole configuration, which
writes `report.json`, `spec/values.csv` and every bench's run folder into `build/signoff/pll/`, and the
commit and dates of the run into `build/signoff/pll.record`. CI runs `bash .ci/run`, which installs the
system packages that are missing, prints the open items of `signoff/pending` and calls `make test`. The
other targets are listed in [Commands](doc/commands.md).

![Phase error at the PFD after the 100 ps reference step, whole transistor core at tt, with the model](doc/lock_tt.png)

The lock plot is drawn by `make lock` (`benches/plot_lock.py`) from the `phase_error.csv` of the loop
bench at tt. The one here is drawn from that file of the clean-clone CI run at commit a521e8d. It is the
whole transistor core (pll_core, every block in transistors) settling a step of the reference from the
preset state, against the model's response from the same state to the same first error of −69.2 ps. The
transistors overshoot to 57.1 ps at cycle 15 and the model to 52.4 ps at cycle 16, and both fall through
the filter's zero to 4.5 ps (transistors) and 2.0 ps (model) at cycle 120, where the bench's stopping rule
ended the run (its last 32 cycles under 10 ps and its last eight within 5 ps). The largest difference,
10.0 ps at cycle 5, is the 10.0% of row model_agreement.

## Results

Every figure at 0.15 fF is from the clean-clone run of `bash .ci/run` at commit a521e8d (the CI run in
[CPU time](doc/cpu.md)), which ended SIGNOFF PASS: 50 of 50 spec items and 4 of 4 faults. Since the run at
commit 8ac9739 the calibration's free runs take the settling's 1.5 ps and its locking band a quadratic
gain, the lock search ends within 5 MHz, the whole settling stops by its rule, and every divider deck
starts from a stated state, so the figures of the model, loop, ripple, coremc and vco benches moved, and at
ff the band search takes band 4 where it took band 3 (Bench notes, Calibration free runs, Steps).
Transistor figures are from the schematic: the blocks' transistor netlists with the kit's models, estimated
wire loads (0.15 fF on every net) and ideal resistors and capacitors. No analog layout is drawn on this kit,
so nothing analog is extracted, and the doubled wire load (0.3 fF on every net) stands in for it. Model
figures come from the loop model with parameters that block benches measured at the same corner in the same
run. The logic's figures come from its RTL in Icarus, and the flow's from the routed layout of that RTL. The
0.3 fF column gives the worst corner of `make wires` run on the clean clone of the same commit, against
that CI run (doc/wire_study.rst). At 0.3 fF one row of 102 misses: mismatch_bandwidth_low reads 11.23 MHz at
tt against 12 MHz (pending row mismatch-bandwidth-wires).
The datasheet (doc/datasheet.rst) gives every row with its margin and mismatch figure, the jitter by source
and the power by block, and the crossings of the specification's ranges are in doc/crossings.rst.

<!-- the results table is written by make datasheet, and edits to it are lost -->
| Row | Limit | tt | ss | ff | 0.3 fF, worst corner | Status | Shown by | Bench |
|---|---|---|---|---|---|---|---|---|
| out_low | ≤ 5.2 GHz | 3.147 | 2.756 | 3.813 | 3.807 (ff) | met | schematic | vco |
| out_high | ≥ 6.8 GHz | 10.63 | 9.458 | 11.88 | 9.37 (ss) | met | schematic | vco |
| band_overlap | ≥ 20 % | 79.52 | 73.37 | 85.78 | 74.07 (ss) | met | schematic | vco |
| div_low | ≤ 4.5 GHz | 2.5 | 2.5 | 2.5 | 2.5 (ff) | met | schematic | div |
| div_high | ≥ 8 GHz | 22.9 | 14.15 | 24 | 12.98 (ss) | met | schematic | div |
| div_mismatch_low | ≤ 4.5 GHz | 2.5 |  |  | 2.5 (tt) | met | schematic | divmc |
| div_mismatch_high | ≥ 8 GHz | 19.58 |  |  | 19.58 (tt) | met | schematic | divmc |
| jitter | ≤ 4 ps | 1.643 | 2.349 | 1.302 | 2.351 (ss) | met | model | model |
| jitter_stretch | ≤ 3 ps | 1.643 | 2.349 | 1.302 | 2.351 (ss) | met | model | model |
| ref_spur | ≤ -35 dBc | -62.8 | -68.83 | -53.1 | -57.21 (ff) | met | schematic | loop |
| ripple_jitter | ≤ 3 ps | 0.6625 | 0.6945 | 0.5513 | 0.7298 (ss) | met | schematic | ripple |
| bandwidth | 12 to 30 MHz | 16.16 | 15.43 | 20.71 | 15.25 (ss) | met | model | model |
| phase_margin | ≥ 55 deg | 66.38 | 64.33 | 64.88 | 64.4 (ss) | met | model | model |
| lock_time | ≤ 2000 ns | 1615 | 1675 | 1525 | 1662 (ss) | met | RTL and model | model |
| power | ≤ 20 mW | 1.757 |  |  | 1.769 (tt) | met | schematic | loop |
| lock_typical | ≤ 10 ps | 4.889 |  |  | 4.903 (tt) | met | schematic | loop |
| lock_corners | ≤ 10 ps | 4.889 | 4.751 | 4.224 | 4.95 (ss) | met | schematic | loop |
| model_agreement | ≤ 20 % | 10.04 | 10.85 | 2.136 | 14.3 (ss) | met | schematic and model | loop |
| logic_bench | ≤ 0 | 0 |  |  |  | met | RTL and model | logic |
| logic_reset | ≤ 0 | 0 |  |  |  | met | RTL and model | logic |
| route_violations | ≤ 0 | 0 |  |  |  | met | routed layout of the RTL | flow |
| setup_slow | ≥ 0 ns | 0.3905 |  |  |  | met | routed layout of the RTL | flow |
| hold_slow | ≥ 0 ns | 0.05396 |  |  |  | met | routed layout of the RTL | flow |
| setup_fast | ≥ 0 ns | 0.947 |  |  |  | met | routed layout of the RTL | flow |
| hold_fast | ≥ 0 ns | 0.01938 |  |  |  | met | routed layout of the RTL | flow |
| loop_start_error (project) | ≤ 10 MHz | 0.4939 | 2.942 | 3.232 | 3.047 (ss) | met | schematic | loop |
| bandwidth_typical (project) | 12 to 30 MHz | 16.16 |  |  | 16.25 (tt) | met | model | model |
| lock_cases (project) | ≤ 0 checks | 0 | 0 | 0 | 0 (ff) | met | RTL and model | model |
| startup_vctrl (project) | ≤ 2 mV | 0.4305 | 0.07576 | 0.5174 | 0.5174 (ff) | met | schematic | startup |
| loop_ten_count (project) | 10 edges | 10 | 10 | 10 | 10 (ff) | met | schematic | loop |
| loop_ten_correction (project) | ≥ 0 % | 172.3 | 154.6 | 139.3 | 142.2 (ff) | met | schematic | loop |
| div_startup (project) | ≤ 1200 cycles | 110 | 147 | 115 | 146 (ss) | met | schematic | div |
| div_trim_search (project) | 1 | 1 | 1 | 1 | 1 (ff) | met | schematic | div |
| vdd_bounce (project) | ≤ 35 mV | 1.979 | 1.552 | 2.394 | 2.402 (ff) | met | schematic | ripple |
| drift_vctrl_low (project) | ≥ 0.35 V | 0.3837 | 0.3625 | 0.3987 | 0.3648 (ss) | met | schematic | drift |
| drift_vctrl_high (project) | ≤ 0.5 V | 0.476 | 0.466 | 0.4711 | 0.4781 (tt) | met | schematic | drift |
| drift_divides (project) | ≥ 1 | 1 | 1 | 1 | 1 (ff) | met | schematic | drift |
| drift_bandwidth_low (project) | ≥ 12 MHz | 16.1 | 21.79 | 13.44 | 13.25 (ff) | met | model | drift |
| drift_bandwidth_high (project) | ≤ 30 MHz | 17.3 | 22.9 | 16.44 | 22.47 (ss) | met | model | drift |
| drift_phase_margin (project) | ≥ 55 deg | 64.44 | 58.33 | 63.14 | 58.7 (ss) | met | model | drift |
| mismatch_spur (project) | ≤ -35 dBc | -57.56 |  |  | -57.98 (tt) | met | schematic, behavioural oscillator and dividers | coremc |
| mismatch_bandwidth_low (project) | ≥ 12 MHz | 12.05 |  |  | 11.23 (tt) | met | model | coremc |
| mismatch_bandwidth_high (project) | ≤ 30 MHz | 23.74 |  |  | 24.88 (tt) | met | model | coremc |
| mismatch_phase_margin (project) | ≥ 55 deg | 62.99 |  |  | 62.19 (tt) | met | model | coremc |
| mismatch_vctrl_low (project) | ≥ 0.35 V | 0.401 |  |  | 0.3955 (tt) | met | schematic | coremc |
| mismatch_vctrl_high (project) | ≤ 0.5 V | 0.465 |  |  | 0.4676 (tt) | met | schematic | coremc |
| mismatch_phase_offset (project) | ≤ 100 % | 37.71 |  | 51.74 | 45.98 (ff) | met | schematic | coremc |
| mismatch_phase_bad (project) | ≤ 0 cycles | 0 |  |  | 0 (tt) | met | schematic, behavioural oscillator and dividers | coremc |
| phase_bad_level (project) | ≤ 0.07 V | 0.002004 | 0.001519 | 0.002751 | 0.00129 (ff) | met | schematic | loop |
| out_low_fast_hot (project) | ≤ 5.2 GHz |  |  | 4.934 | 4.926 (ff) | met | schematic | vco |
| flow_utilization (project) | ≤ 100 % | 31 |  |  |  | met | routed layout of the RTL | flow |
<!-- end of the results table -->

The regulator's closed-loop pole (vctrl to vring) and the phase margin of its own loop, opened at the
feedback gate, are measured by the model bench at each corner's lock band and voltage, beside the loop's
phase margin and jitter from the model. Figures are from the CI run at commit da93bf6 (the same in the run
at commit 8ac9739), on the schematic
for the regulator and from the model for the loop.

| Figure | tt | ss | ff |
|---|---|---|---|
| regulator pole (MHz) | 407.2 | 144.3 | 820.6 |
| regulator's own phase margin (°) | 69.2 | 85.2 | 53.6 |
| loop phase margin (°) | 66.4 | 64.3 | 65.1 |
| integrated jitter, 10 kHz to 100 MHz (ps rms) | 1.64 | 2.35 | 1.22 |
| of it from the regulator (ps rms) | 0.83 | 1.15 | 0.62 |

The bias and the pump are sized for matching (long mirrors in strong or moderate inversion, and vmid as a
resistor ratio of vdd), and the core mismatch bench (coremc) meets its rows at tt and ff. The regulator's
resize is open (pending row regulator-tail). The [Datasheet](doc/datasheet.rst) gives the mismatch
figures.

## CPU time

The clean-clone CI run at commit a521e8d (empty HOME, CI=true, timed with `/usr/bin/time -v`) took 43
minutes 42 seconds of wall time on 8 cores and 13949 CPU-seconds (232 CPU-minutes), with the spec check
2335 s and the faults 266 s of wall time. Each figure is the bench's own CPU time in seconds in that run
(bench_cpu_s, the flow's flow_cpu_s).

| Bench | tt | ss | ff |
|---|---|---|---|
| vco | 125 | 112 | 141 |
| vco at ff, 105 °C, 0.665 V | | | 196 |
| div | 169 | 156 | 140 |
| divmc | 785 |  |  |
| model | 263 | 257 | 277 |
| loop | 1371 | 1489 | 1046 |
| coremc | 1872 |  | 564 |
| ripple | 883 | 886 | 927 |
| drift | 330 | 355 | 341 |
| flow (no corners) | 552 | | |

The startup deck and the logic bench print no CPU figure of their own. The run meets the 50 minutes of
wall time on 8 cores and misses the 170 CPU-minutes (pending row cpu-budget). On 2 cores, set-up and the
unit tests (about 21 s) plus half the spec stage's CPU time (about 13,435 CPU-seconds, so about 112
minutes) plus the fault stage (266 s) comes to about 117 minutes, over the 100 minutes that CI allows
there. A second clean-clone CI run at commit e4ab101, with `make crossings` beside it, passed in 41 minutes
51 seconds and 13068 CPU-seconds (218 CPU-minutes), about 110 minutes by the same arithmetic. Neither was
run on a 2-core machine.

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
prints that list. Every row of the specification is met at each of its corners, and the CI run at commit
8ac9739 ends SIGNOFF PASS. The project's open items are the regulator's resize for matching
(regulator-tail), the sign-off's CPU time, which passes its 170 minutes (row cpu-budget), the CPU time of the
flow and the coremc bench against the plan (flow-cpu, coremc-cpu), the start of the decks that hold the
divider at tt with 0.735 V and 105 °C (divider-deck-start), the wire study on the present design
(wire-study-column), the lock time's margin, which
keeps less than 20% of the specification's 2 µs at ss and tt over four start phases (lock-time-margin), and
the start-up at the two passive crossings, which signoff refuses to run (a tool row, with the crossings
script's own runs in its place).
