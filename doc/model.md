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
jitter. The one here was drawn by `benches/plot_noise.py` from the `parameters.json` of the model bench
run at ss at commit 2e44df0 (band 10, vctrl 0.422 V) rather than by `make noise`, which would run the same
bench again. Its 2.55 ps rms over 10 kHz to 100 MHz come from the ring (1.49 ps), the filter resistor
(1.47 ps), the regulator (1.29 ps), the pump (0.63 ps), the divider path, PFD and buffers (0.23 ps) and
the reference floor of −150 dBc/Hz (0.09 ps). Each is an estimate of the model from .noise, the ring's
impulse sensitivity and the slews of the divider and PFD runs at that corner, not a transient jitter.
The ring's impulse sensitivity comes from 20 charge kicks in one transient, and the devices are silent in
every transient.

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
