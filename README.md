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

![Phase error at the PFD after the reference step, closed transistor loop at tt](doc/lock_tt.png)

The plot is made by `make lock` (`benches/plot_lock.py`) from the loop bench's `phase_error.csv` of the
same run. The reference is set 100 ps late against the free run's first div_clk edge, and the first edge
pair compared in the closed run is 91 ps apart rather than 100 ps. The free run that predicts that edge
holds no PFD on div_clk. The loop overshoots to 12 ps at 40 ns and ends at 2.8 ps. Band 8 locks at vctrl 0.413 V.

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
