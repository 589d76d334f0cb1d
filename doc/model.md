# Loop model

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
| `Parameters(...)` | the loop at one corner, keyword arguments, with the pump current at every icp code (`pump_codes`) and the trim_n of the trim window; `to_json(path)` and `Parameters.from_json(path)` |
| `EdgeModel(parameters, band, vctrl, vc1=None, phase_s=0.0)` | the loop's state, with the first div_clk edge phase_s after the first reference edge |
| `EdgeModel.reference_cycle(band, trim_p, en_cp, preset, reference_shift_s=0.0, en_bias=True, en_ldo=True, icp=None, trim_n=None)` | one reference period: div_clk edges, phase error, phase_bad, vctrl, vring, frequency; no edges or pump current without both enables, the pump current of the icp code, no division at another trim_n |
| `bandwidth_hz(p, band, vctrl, step_s=1e-12, cycles=1024)` | −3 dB point of the edge model's own reference-to-output phase transfer |
| `peaking_db(transfer, low_hz, high_hz, points=600)` | largest gain of a phase transfer over the band in dB, found on a log grid and refined by golden-section search, and 0 dB where it never rises above one |
| `phase_margin_deg(p, band, vctrl)` | from the open-loop gain with the Tref/2 delay, the regulator pole and the divider delay |
| `jitter_by_source(p, band, vctrl)` | output phase noise by source, and rms jitter over 10 kHz to 100 MHz |
| `Jitter.total_dbc_per_hz(offset_hz)` | L(f) of all sources together (their densities add), at a point of the grid or interpolated in dB against log frequency between two |
| `step_response(p, band, vctrl, step_s, cycles)` | phase error per reference cycle after the reference moves step_s later |
| `step_mismatch_pct(model_errors, transistor_errors, step_s)` | largest difference per cycle as a share of the step, in percent |
| `lock_vctrl(p, band, frequency_hz=None)` | the control voltage at which the band's tuning gives frequency_hz (6.4 GHz by default), where the loop bench starts the model |

The bandwidth is measured on the sampled loop, and it lies below the continuous loop gain's estimate
with a Tref/2 delay. At the planned values of the filter, 21 µA, a 200 MHz regulator pole and 200 ps of
divider delay, the edge model gives 11.5, 15.4 and 19.8 MHz at 12, 16 and 20 GHz/V, where the
continuous form gives 12.5, 17.4 and 23.2 MHz. The sampled loop's closed form in the tests agrees with
the edge model to 0.01%. These figures come from planned values, not from block simulations.

`benches/plot_noise.py` plots phase noise by source from a parameter file, for example
`python -m benches.plot_noise PARAMETERS.json 8 0.42 noise.png`.

![Output phase noise by source at ss, the corner with the most jitter (model)](noise_ss.png)

The phase noise plot is made by `make noise` from the model bench at ss, the corner with the most
jitter. The one here was drawn by `benches/plot_noise.py` from the `parameters.json` of
`signoff sim signoff/pll.toml model --corner ss` at commit 8e8bab0 (band 10, vctrl 0.424 V) rather than by
`make noise`, which would run the same bench again. Its 2.14 ps rms over 10 kHz to 100 MHz come from the
ring (1.56 ps), the filter resistor (1.17 ps), the regulator (0.78 ps), the pump (0.35 ps), the divider
path, PFD and buffers (0.25 ps) and the reference floor of −150 dBc/Hz (0.09 ps). Each is an estimate of
the model from .noise, the ring's impulse sensitivity and the slews of the divider and PFD runs at that
corner, not a transient jitter. The ring's impulse sensitivity comes from 20 charge kicks in one
transient, and the devices are silent in every transient.

The ring's noise enters as S(f) = ring_white/f² + ring_flicker/f³ of the free-running ring, from the
impulse sensitivity and .noise at 12 bias points of one cycle. Each device's flicker is weighted by its
own effective sensitivity, which uses that device's own .noise density at each phase as ngspice reports
it device by device. The frequency shift under a static drain current is not used. A stage's nmos and
pmos act on opposite edges, so their flicker weighted as one source would cancel. The white part is read
at the harmonics of the oscillation that the sensitivity samples, where the band switches' noise through
the band capacitors raises the node's density. The kit's model cards carry no noise parameters, so every
flicker figure rests on the BSIM-CMG defaults. With these changes the ring's jitter at tt went from
0.90 to 0.97 ps and the total from 1.53 to 1.57 ps (model bench at commit 8e8bab0 against the CI run at
commit 753ec32). The loop suppresses the ring's 1/f³ region, so L(10 kHz) and L(100 kHz) at the output
moved by less than 0.1 dB.

## Bandwidth over the specification's ranges

The oscillator's gain at the locking band falls with temperature about as absolute temperature rises, while
a pump on iref alone holds Icp·R. The pump's reference is therefore a blend of iref and a second input,
iptat (10 µA·T/298.15 K over the filter's resistor kind), and the pump's scale centres the result in
the 12 to 30 MHz window. The table below is written by `benches/bandwidth_table.py` with the model's own
functions (`bandwidth_hz`, `phase_margin_deg`) on each condition's measured parameters, with every pump
current multiplied by (1 − blend) + blend·T/298.15 K and by the scale. The conditions are tt, ss and ff,
the slow-cold (ss at −40 °C), fast-hot-low (ff at 105 °C and 0.665 V) and hot-high-supply (tt at 105 °C
and 0.735 V) conditions, both drift directions at every corner (codes chosen at one end of −40 to 105 °C,
the part at the other), and the eight mismatch seeds at tt with their mean ± k·σ (k = 4.815). For each
blend the scale is the one of 0.60 to 1.60 in steps of 0.01 that gives the widest smallest margin, in
log distance inside the window over the conditions and the seeds' bounds, with every phase margin at
55° or more, found on the linear loop held to the edge model's figure at scale 1.

The run sets are `make bandwidth` on two netlists: "rebuilt" is commit 21d491f (the regulator with one
switched tail in saturation), "former" is the same commit with the regulator of commit b3458ef (tail of
two devices in series). Both take the locking band's gain by one method (free runs 5 mV either side of
the lock). The seeds' Icp spread is that of a pump on iref alone, so the table does not show the share
of the bias chain's mismatch that the iptat feed removes. Every figure is the model's, on parameters
measured on the schematic.

<!-- the bandwidth table is written by benches/bandwidth_table.py, and edits to it are lost -->

| Regulator | Blend | Scale | Lowest bandwidth (MHz) | Highest bandwidth (MHz) | Seeds' mean ± kσ (MHz) | Lowest phase margin (°) | Smallest margin |
|---|---|---|---|---|---|---|---|
| rebuilt (21d491f) | 0.00 | 1.00 | 10.85 (hot-high-supply) | 29.55 (slow-cold) | 13.08 to 21.32 | 57.2 (slow-cold) | -9.6% |
| rebuilt (21d491f) | 0.00 | 1.05 | 11.37 (hot-high-supply) | 31.28 (slow-cold) | 13.73 to 22.57 | 56.1 (slow-cold) | -5.2% |
| rebuilt (21d491f) | 0.50 | 1.00 | 12.27 (hot-high-supply) | 25.76 (slow-cold) | 13.08 to 21.32 | 58.7 (ss cold codes at hot) | 2.2% |
| rebuilt (21d491f) | 0.50 | 1.06 | 13.01 (hot-high-supply) | 27.62 (slow-cold) | 13.86 to 22.82 | 57.6 (ss cold codes at hot) | 8.4% |
| rebuilt (21d491f) | 0.75 | 1.00 | 13.00 (hot-high-supply) | 25.23 (ss cold codes at hot) | 13.08 to 21.32 | 57.6 (ss cold codes at hot) | 8.3% |
| rebuilt (21d491f) | 0.75 | 1.04 | 13.53 (hot-high-supply) | 26.44 (ss cold codes at hot) | 13.60 to 22.31 | 56.8 (ss cold codes at hot) | 12.7% |
| rebuilt (21d491f) | 1.00 | 1.00 | 12.81 (ff hot codes at cold) | 26.92 (ss cold codes at hot) | 13.08 to 21.32 | 56.4 (ss cold codes at hot) | 6.7% |
| rebuilt (21d491f) | 1.00 | 1.02 | 13.04 (ff hot codes at cold) | 27.55 (ss cold codes at hot) | 13.34 to 21.81 | 56.0 (ss cold codes at hot) | 8.6% |
| former (21d491f, regulator of b3458ef) | 0.00 | 1.00 | 10.90 (hot-high-supply) | 29.54 (slow-cold) | 11.00 to 25.03 | 57.9 (slow-cold) | -9.1% |
| former (21d491f, regulator of b3458ef) | 0.00 | 1.05 | 11.43 (hot-high-supply) | 31.27 (slow-cold) | 11.50 to 26.55 | 56.8 (slow-cold) | -4.7% |
| former (21d491f, regulator of b3458ef) | 0.50 | 1.00 | 12.33 (hot-high-supply) | 25.74 (slow-cold) | 11.00 to 25.03 | 55.9 (ss cold codes at hot) | -8.3% |
| former (21d491f, regulator of b3458ef) | 0.50 | 1.03 | 12.70 (hot-high-supply) | 26.67 (slow-cold) | 11.30 to 25.94 | 55.2 (ss cold codes at hot) | -5.8% |
| former (21d491f, regulator of b3458ef) | 0.75 | 1.00 | 13.07 (hot-high-supply) | 26.95 (ss cold codes at hot) | 11.00 to 25.03 | 54.6 (ss cold codes at hot) | -8.3% |
| former (21d491f, regulator of b3458ef) | 0.75 | 0.98 | 12.80 (hot-high-supply) | 26.33 (ss cold codes at hot) | 10.81 to 24.44 | 55.0 (ss cold codes at hot) | -9.9% |
| former (21d491f, regulator of b3458ef) | 1.00 | 1.00 | 12.86 (ff hot codes at cold) | 28.68 (ss cold codes at hot) | 11.00 to 25.03 | 53.3 (ss cold codes at hot) | -8.3% |
| former (21d491f, regulator of b3458ef) | 1.00 | 0.92 | 11.95 (ff hot codes at cold) | 26.06 (ss cold codes at hot) | 10.22 to 22.68 | 55.2 (ss cold codes at hot) | -14.8% |

| Condition | former (21d491f, regulator of b3458ef), blend 0.00, scale 1.00 | rebuilt (21d491f), blend 0.00, scale 1.00 | rebuilt (21d491f), blend 0.75, scale 1.04 |
|---|---|---|---|
| tt | 17.20 MHz, 66.0° | 17.09 MHz, 65.8° | 17.85 MHz, 65.5° |
| ss | 15.94 MHz, 64.1° | 15.51 MHz, 64.5° | 20.25 MHz, 61.5° |
| ff | 20.10 MHz, 65.0° | 20.02 MHz, 64.9° | 17.40 MHz, 65.0° |
| slow-cold | 29.54 MHz, 57.9° | 29.55 MHz, 57.2° | 25.03 MHz, 60.0° |
| fast-hot-low | 12.93 MHz, 62.8° | 12.65 MHz, 63.0° | 15.52 MHz, 64.0° |
| hot-high-supply | 10.90 MHz, 66.4° | 10.85 MHz, 66.4° | 13.53 MHz, 66.4° |
| ff hot codes at cold | 16.14 MHz, 65.1° | 16.08 MHz, 64.9° | 14.11 MHz, 64.4° |
| ff cold codes at hot | 13.09 MHz, 63.0° | 12.99 MHz, 63.4° | 15.97 MHz, 64.2° |
| ss hot codes at cold | 23.01 MHz, 61.9° | 23.22 MHz, 60.8° | 19.63 MHz, 63.1° |
| ss cold codes at hot | 21.67 MHz, 58.4° | 20.20 MHz, 61.0° | 26.44 MHz, 56.8° |
| tt hot codes at cold | 17.15 MHz, 66.5° | 17.15 MHz, 66.0° | 14.78 MHz, 66.8° |
| tt cold codes at hot | 15.88 MHz, 64.6° | 15.42 MHz, 65.6° | 19.73 MHz, 63.8° |
| seed 1 | 18.27 MHz, 65.6° | 18.17 MHz, 65.3° | 18.99 MHz, 64.9° |
| seed 2 | 17.00 MHz, 66.0° | 16.87 MHz, 65.9° | 17.61 MHz, 65.7° |
| seed 3 | 15.96 MHz, 66.2° | 15.77 MHz, 66.3° | 16.44 MHz, 66.1° |
| seed 4 | 19.85 MHz, 64.6° | 16.89 MHz, 65.8° | 17.63 MHz, 65.5° |
| seed 5 | 17.24 MHz, 66.1° | 17.16 MHz, 65.6° | 17.92 MHz, 65.3° |
| seed 6 | 20.06 MHz, 64.5° | 17.18 MHz, 65.8° | 17.93 MHz, 65.5° |
| seed 7 | 18.71 MHz, 65.3° | 18.57 MHz, 65.3° | 19.40 MHz, 65.0° |
| seed 8 | 17.05 MHz, 66.1° | 16.99 MHz, 65.8° | 17.73 MHz, 65.6° |

<!-- end of the bandwidth table -->

The widest smallest margin is the rebuilt regulator with three quarters of the pump's reference from
iptat at a scale of 1.04: 12.7% inside the window at its nearest condition (hot-high-supply at 13.53 MHz
and the seeds' lower bound at 13.60 MHz), with the lowest phase margin 56.8° in the drift bench's ss case
with the codes of −40 °C at 105 °C. A blend of 0.5 leaves slow-cold near the top, and a whole blend moves
the drift bench's fast case with the codes of 105 °C at −40 °C to the bottom. The former regulator misses
at every blend, because its offset took two seeds to band 9 (seeds' lower bound 11.00 MHz at scale 1).

The pump is built on that choice (iptat into the pump's reference diode of 53 fins beside a 33-fin feed
from pbias). The model bench on the built netlist (`signoff sim signoff/pll.toml model --corner C` at
commit 7f0e8e3) read 17.80, 20.48 and 17.26 MHz at tt, ss and ff, 25.55 MHz and 59.7° at ss and −40 °C,
15.42 MHz and 64.0° at ff, 105 °C and 0.665 V, and 13.21 MHz and 66.4° at tt, 105 °C and 0.735 V. The
drift bench's ss case read 26.34 MHz and 56.6°. The table's figures for the same conditions, at a scale of
1.04, are within 0.6 MHz of these.

The table and those figures come from the netlist in which vmid was 0.6128 of vdd. At fast devices, 105 °C
and 0.735 V, a condition that the table did not hold, that netlist read 11.58 MHz, because the band search
ran the ring at 0.455 V and locked it on band 2, where the fast, hot ring's curve has flattened
(8.09 GHz/V). The regulator holds vring, so the supply reaches the gain only through vmid. vmid now comes
from resistors onto a diode ([Blocks](blocks.md)). It follows 0.47 of a change of vdd and falls with
temperature and with faster devices, so a strong ring is searched and locked lower on its curve, and the
band search takes the same band at both ends of the temperature range at every corner. The pump's blend and
scale were kept. The clean-clone CI run at commit b967fa4 read 17.80, 23.35 and 15.61 MHz at tt, ss and ff,
22.69, 15.44 and 13.47 MHz at the slow-cold, fast-hot-low and fast-hot-high crossings, and 13.45 to
23.30 MHz in the drift bench, with every phase margin at 59.2° or more, and tt at 105 °C and 0.735 V read
16.24 MHz and 65.5° (`signoff sim` at the same commit). The spread over these conditions is 1.74 to 1,
against 2.27 to 1 before, and its geometric centre lies about 7% below the window's.

## Supply ripple over frequency

Supply ripple reaches the output through three paths. The regulator passes part of vdd to vring, the band
switches' gates follow vdd below the 4 MHz corner of Rband and Cband, and the splitter runs on vdd directly,
so its delay and its load on tap move with it. The model bench takes the small-signal transfer from the
board's side of the package to the die's vdd, to vring and to vband from one `.ac` of the die's static blocks
with the ring's load and the decoupling bank (`blocks.supply_paths`, 1 to 100 MHz, 20 points a decade), and
the static sensitivities from three short free runs of the ring and splitter on an ideal vring at the lock,
as built, with vband 10 mV high and with the splitter's supply 10 mV high (`blocks.supply_sensitivity`).
The sensitivity to vring is the locking band's gain.

A sine of amplitude A on the board moves the output frequency by A times the sum of each path's transfer and
sensitivity, and an edge by the integral of that over the output frequency, plus the splitter's delay
change. The loop leaves 1 - H of it, where H is the closed-loop transfer of the phase runs, and the
peak-to-peak jitter is twice the magnitude. The bench prints the worst over the sweep (row
ripple_sweep_jitter) and, in the loop bench, the figure at the ripple bench's 100 MHz beside the
transistors' (row ripple_model_agreement).

Run on the cells of the clean-clone CI run at commit 753ec32 in a script outside the project, the functions
gave a worst of 5.75 ps at 2.8 MHz (tt), 14.1 ps at 2.0 MHz (ss) and 1.73 ps at 4.5 MHz (ff), almost all of
it through the band gates, and 0.23, 0.14 and 0.20 ps at 100 MHz against the transistors' 0.53, 0.59 and
0.39 ps. Both rows are open (signoff/pending), with the band-gate mend that was tried in the design failures.

## Edge jitter of the divider path and the PFD

The PFD compares a reference edge, which has passed the kit buffer on ref_in and the PFD's up path, with
a div_clk edge, which has passed the splitter's clk driver, the last latch of the CML divide-by-4, the
CML-to-CMOS stage, both TSPC stages, the kit buffer and the PFD's dn path. Every switching node on these
paths adds white jitter of its own. ngspice has no periodic noise analysis and its devices are silent in
transient, so this jitter is an estimate from .noise and the slews of noiseless runs on the schematic,
not a transient jitter.

A node is carried to its threshold by the current I of the device that switches it, with a white
current noise S_i (A²/Hz, one-sided). Over the time T = swing / slew that the edge needs to reach the
threshold the noise moves the node by sqrt(S_i·T/2) / C, with C = I / slew, so the edge moves by

σ = sqrt(S_i·T/2) / I.

`blocks.edge_jitter` holds each node at its threshold with a source and sets the inputs that drive it
there, for example the TSPC stage's precharged node with the clock and the stage's second node high.
I is read from the operating point, and S_i is the mean .noise density of the current into the source
from 1 to 10 GHz, above the flicker corners of a few MHz. The slew at the threshold comes from the
divider run and the first PFD run of the same corner. The swing is half the supply, and for the CML
latch it is the step from its high level to the common mode of i and ib. The buffers and the PFD's two
paths are matched, so the reference path's nodes are measured on their twins. The edges are independent,
so the jitter of the compared pair is

σ_e² = Σ count·σ²,

where a node on both paths counts twice. The CML latch counts once, because each later stage retimes its
edge and adds only its own jitter. The model carries σ_e as `divider_jitter_s`. At the PFD it is white
phase noise sampled at 400 MHz, with the one-sided density S_in = 2·(2π·f_ref·σ_e)² / f_ref, and it
reaches the output as |N·H(f)|²·S_in, where H is the closed-loop transfer and N = 16.

| Node | Count | tt (fs) | ss (fs) | ff (fs) |
|---|---|---|---|---|
| Splitter, clk driver | 1 | 7 | 12 | 5 |
| CML latch, one output | 1 | 331 | 452 | 231 |
| CML-to-CMOS, output inverter | 1 | 44 | 72 | 27 |
| First TSPC stage, precharged node | 1 | 53 | 83 | 35 |
| First TSPC stage, output | 1 | 92 | 153 | 56 |
| Second TSPC stage, precharged node | 1 | 59 | 93 | 37 |
| Second TSPC stage, output | 1 | 88 | 145 | 53 |
| Kit buffer, output | 2 | 36 | 60 | 21 |
| PFD flop node against its keeper | 2 | 168 | 224 | 149 |
| PFD inverter after the flop | 2 | 51 | 83 | 33 |
| PFD mask gate | 2 | 89 | 144 | 59 |
| PFD output driver | 2 | 33 | 58 | 19 |
| σ_e, the compared pair at the PFD | | 465 | 662 | 343 |
| Output jitter from σ_e, 10 kHz–100 MHz (model, ps) | | 0.158 | 0.226 | 0.140 |
| Integrated jitter of every source (model, ps) | | 1.818 | 2.548 | 1.525 |

The figures come from one run of the model bench at each corner (`signoff sim signoff/pll.toml model
--corner C`) at commit 2e44df0. Some nodes are left out: the splitter's stages before its clk driver,
the CML-to-CMOS amplifier and first inverter, and the first inverter inside each kit buffer. The CML latch
is taken at one output with that output's slew, and its clocks are held at their bias. The estimate is
therefore approximate in both directions. It is below the 0.3 ps that the plan gave these blocks.
