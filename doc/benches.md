# Benches

The benches of `signoff/pll.toml` run at tt, ss and ff unless they say otherwise. Every figure here
is from the schematic, and names its bench and corner.

## vco bench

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

![Tuning curves of every band at tt, ss and ff](tuning.png)

## div bench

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
with equal figures. The bench misses its budget of 4 CPU-minutes at tt and ss. Each chain run takes 9 to 18 s for about 3000 steps, nearly all of
it in the BSIM-CMG device loads, and the 16 trim runs alone take 2.3 to 4.9 minutes. The times move by
up to 30% between runs of the same deck with the load of the shared machine. The divider starts from the
supply ramp at every corner with the 0.2 fF start capacitor of cml_div4 as it is. With a 20 ns ramp at ss, run once outside the bench, div4 divided
for good from input cycle 105, before the ramp had ended (114 cycles).

Junction areas were tried once at tt, in a copy of the netlists that is not kept. The output devices of
the latch (N2a, N2b, N3a, N3b) and of the splitter (the four output drivers) took adeo and aseo of 27 nm by
27 nm per fin and pdeo and pseo of 54 nm per fin. The upper edge at trim_p 8, bisected to 17 MHz from the
bench's last bracket, lay between 23.353 and 23.370 GHz with and without them, and both divided at the
bench's lower end of 2.5 GHz. Neither figure moved by 1%. The kit's model cards carry no junction
parameters, so these areas meet BSIM-CMG's small default junction capacitance.

## Block benches of the loop model

The functions of `pamring/blocks.py` measure the parameters of the loop model on the schematic at one
corner. Each takes the corner (and the band, control voltage or codes it needs) and returns numbers in SI
units, and the model and loop benches call them at the band and lock voltage of their corner. The extraction
arithmetic is in `pamring/extract.py`, with tests in `tests/test_extract.py`.

| Function | Returns |
|---|---|
| `pump(corner, vctrl_noise=0.42, noise_code=1)` | up, dn and leakage currents for codes 0 to 3 at 0.35, 0.42, 0.50 V and vctrl_noise; output current noise with both sources on (white A²/Hz, corner Hz) |
| `regulator(corner, band, vctrl=0.42)` | gain, offset, −3 dB frequency and peaking of vctrl to vring, supply rejection at 100 MHz, output noise (white V²/Hz, corner Hz), the ring's load currents |
| `divider_delay(corner, trim_n=8, trim_p=8, vring=0.42, f_out=6.4e9)` | clk_out rising edge to div_clk at the PFD (s), with the delay of each stage |
| `phase_detector(corner)` | overlap of up and dn in lock, phase_bad window for each sign and their mean, the offsets that set phase_bad (s) |
| `ring_phase_noise(corner, band, vring)` | ring_white, ring_flicker, the ISF (phases, shift per charge, Γ, Γrms, Γdc, qmax) and the node noise at each bias point |
| `ring_current(corner, band, vring)` | mean current from vring (A) and frequency (Hz) of a 3 ns free run |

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

The table below comes from a design-time bench that ran these functions at band 8, vctrl 0.42 V, Icp code
1 and trim 8/8, with the PFD of kit cells that the transistor PFD has since replaced. That bench is not
kept. The figures at each corner's own band and lock voltage are printed by the model bench.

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

## Doubled wire load

No analog layout is drawn on this kit, so the doubled wire load stands in for it. Every cell writes {cwire}
on each of its local nets, 0.15 fF at the specification's corners, and `make wires` runs every bench that
has corners again with `--at cwire=0.3f`. The benches and the corners come from `signoff/pll.toml`: each bench
runs at every corner that one of its rows needs, and a bench that no row reads (startup) runs at every corner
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

## Crossings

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
`--at cscale` for the startup deck, because the deck's own text writes no capacitor (they are all inside
pll_bias and pll_filter), so the startup bench is not run at the two passive crossings. The figures are on
the generated page "Crossings of the specification's ranges".
