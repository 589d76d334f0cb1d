pamringclock datasheet
======================

pamringclock is a 6.4 GHz clock PLL for the PHY of a wide stacked-memory interface, delivered as
transistor-level IP on ASAP7 0.7 V FinFETs. It multiplies a 400 MHz reference by 16. A phase-frequency
detector drives a current-steering charge pump into a second-order passive filter. The filter voltage sets a
PMOS-pass regulator that supplies a three-stage inverter ring with 4-bit binary capacitor bands. The ring's
tap feeds a splitter that makes the complementary output clocks through an inverter and a matched pass gate.
The first feedback divider is a direct divide-by-4 of four dynamic CML latches whose PMOS loads carry the
clock, followed by a CML-to-CMOS converter and a TSPC divide-by-4. A control block at the reference rate,
``pll_ctrl``, starts the core, trims the divider's bias, picks the band and watches lock.

This is a pre-layout design on the kit's predictive models. Every analog block is a hand-written SPICE
subcircuit simulated with 0.15 fF on every local net and ideal resistors and capacitors with ±20% spread
over corners. No analog layout is drawn on this kit, so no figure here is extracted, and a doubled wire
load of 0.3 fF stands in for layout. The control logic alone goes through the kit's stock OpenROAD flow.

Block diagram
-------------

::

   ref_in ─► refbuf ─► pll_pfd ─up/dn─► pll_cp ─► pll_filter ─vctrl─► pll_ldo ─vring─► pll_ring (3 stages, 4-bit bands)
                        ▲   │ phase_bad                                                            │ tap
                        │   ▼                                                                      ▼
                        │  pll_ctrl ─ band, trim_n, trim_p, icp, enables ─► core          pll_splitter ─► clk_out, clkb_out
                        │                                                                          │ clk, clkb
             tspc_div4 ◄─ cml2cmos ◄─ cml_div4 (4 dynamic latches, vb_n, vb_p from div_bias) ◄─────┘
                  │ div_clk 400 MHz
    pll_bias: iref mirror ─► nbias, pbias, vmid          pll_decap: on-die decoupling of vdd

Operating conditions
--------------------

============================  ======================================================================
Parameter                     Value
============================  ======================================================================
Supply vdd                    0.7 V ± 5%
Junction temperature          −40 to 105 °C
Reference                     400 MHz CMOS, into ``ref_in`` through a kit buffer
Output                        6.4 GHz, complementary, with a tuning range of 5.2 to 6.8 GHz or wider
Bias current                  10 µA into ``iref``
Pump reference current        10 µA·T/298.15 K into ``iptat`` (8.0 µA at −40 °C, 12.7 µA at 105 °C)
Corner tt                     typical devices, 0.70 V, 25 °C, nominal passives
Corner ss                     slow devices, 0.665 V, 105 °C, passives +20%
Corner ff                     fast devices, 0.735 V, −40 °C, passives −20%
============================  ======================================================================

The crossings of these ranges that the corners do not pair (slow devices cold, fast devices hot at the low
supply, and each passive spread against the other devices) were run once outside CI, and their figures are
in "Crossings of the specification's ranges".

Ports
-----

================================================  =========  ===============================================
pll_core port                                     Direction  Meaning
================================================  =========  ===============================================
vdd, vss                                          supply     0.7 V ± 5%
iref                                              in         10 µA bias current
iptat                                             in         10 µA·T/298.15 K, three quarters of the pump's reference
ref_in                                            in         400 MHz reference
clk_out, clkb_out                                 out        6.4 GHz complementary clocks
div_clk, phase_bad                                out        feedback clock, and the PFD's phase window bit
band[3:0], trim_n[3:0], trim_p[3:0], icp[1:0]     in         codes from pll_ctrl (a higher band runs faster)
en_bias, en_ldo, en_cp, preset                    in         enables from pll_ctrl
vctrl                                             out        control voltage, for observation
================================================  =========  ===============================================

================================================  =========  ================================================================
pll_ctrl port                                     Direction  Meaning
================================================  =========  ================================================================
ref_clk, rst_n                                    in         400 MHz reference, and reset asserted at once, released on ref_clk
div_clk, phase_bad                                in         divided clock and the PFD's window bit, each synchronised
enable                                            in         starts calibration, and returns everything to idle when low
addr[3:0], wdata[7:0], we, rdata[7:0]             in, out    register port, written on ref_clk, read combinationally
band, trim_n, trim_p, icp                         out        codes to pll_core
en_bias, en_ldo, en_cp, preset                    out        enables to pll_core
locked, lost, cal_fail                            out        lock, a loss of lock since enable, and a failed calibration
================================================  =========  ================================================================

Registers
---------

=======  ===============  ======  =====  ============================================================================
Address  Register         Access  Reset  Bits
=======  ===============  ======  =====  ============================================================================
0x0      control          rw      0x07   0 en_bias allowed, 1 en_ldo allowed, 2 en_cp allowed, 4 band override,
                                         5 trim_p override
0x1      band             rw      0x08   3:0 band override and start value
0x2      trim             rw      0x88   3:0 trim_n, 7:4 trim_p override and start value
0x3      pump             rw      0x01   1:0 icp
0x4      lock cycles      rw      64     clean cycles that set locked
0x5      loss cycles      rw      4      flagged cycles in a row that set lost
0x6      plausible low    rw      4      lowest plausible 10-cycle trim count
0x7      plausible high   rw      15     highest plausible 10-cycle trim count
0x8      status           ro      0      3:0 state, 4 locked, 5 lost, 6 cal_fail
0x9      codes            ro      0x18   3:0 band, 5:4 icp
0xA      trim codes       ro      0x88   3:0 trim_n, 7:4 trim_p
0xB      count            ro      0      last count of the trim or the search
0xC      working window   ro      0      3:0 first and 7:4 last code of the working run
0xD      most common      ro      0      the trim's most common plausible count
=======  ===============  ======  =====  ============================================================================

Start-up and calibration
------------------------

After ``enable`` the logic turns on the bias and the regulator with the filter preset to vmid (96
reference cycles). It then holds band 8 at vmid and counts div_clk over 10 reference cycles at every trim_p
code, each after 3 settled cycles, and sets the centre of the longest run of codes whose count lies within
one of the most common plausible count. A binary search of the band on 32-cycle counts follows, with one
more count at the final band for its limits. The loop is then closed (preset off, pump on), and after 16
cycles of blanking ``locked`` is set by 64 reference cycles with phase_bad clear. A calibration that finds
no working trim code, a final count out of its limits, or first two search counts within one of each other
sets ``cal_fail`` and leaves the loop open, and so does a loop that does not lock within 256 reference
cycles of closing. The loop closes 1267.5 ns after
``enable``, and the lock time over four start phases of div_clk is at most 1607.5, 1770 and 1570 ns at tt,
ss and ff, against the specification's 2 µs (model, the lock run of the RTL against the model bench's
parameters at commit 0dd938b; the CI run's figures are in the table below). The lock time is longest at
ss, and the margin there is open (pending row lock-time-margin).

Electrical characteristics
--------------------------

Each row of the specification is given at every corner that it names, with the margin at its worst
corner (the distance inside the nearer limit, negative where the limit is missed), the worst corner of the
doubled wire load, the worst of eight fixed mismatch seeds at tt where the row has a mismatch run, and the
view that shows it. Schematic figures are ngspice runs of the transistor netlists, model figures come from
the loop model fitted to block benches at the same corner in the same run, and the logic's figures come
from its RTL. Jitter is an estimate from .noise, device slews and the ring's impulse sensitivity, never
from a transient, because the kit's devices are silent in transient.

The open items at the end of the tables are those of ``signoff/pending`` at the same commit, which CI
prints.

The ring's white phase noise in the model is an estimate from its impulse sensitivity and .noise at bias
points of one cycle, read at the harmonics of the oscillation. ``make ringnoise`` checks it from seeded
transient runs in which every stage device carries a noise current sized from its own .noise density at
its instantaneous bias, and the stage resistors and switched-in band switches constant ones (eight runs of
1200 cycles a corner, transient on the schematic at commit e86d890, model from ``blocks.ring_phase_noise`` at
commit 8e8bab0, both at the lock points of the CI run at commit 753ec32).

==========================================  ==============  ==============  ==============
Ring L(1 MHz), free running (dBc/Hz)        tt              ss              ff
==========================================  ==============  ==============  ==============
transient, mean of eight runs               -83.53 ± 0.29   -79.49 ± 0.21   -86.77 ± 0.20
model, white part                           -83.20          -79.45          -86.44
==========================================  ==============  ==============  ==============

.. the tables below are written by ``make datasheet``, and edits to them are lost

Figures at 0.15 fF are from the sign-off run at commit b967fa4, which ended 2026-12-24T05:39:04Z with exit code 0.

Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~

=================  ============  =======  ======  ======  ============  ======  ======  ========  ========================  =====
Row                Limit         tt       ss      ff      Margin        Status  0.3 fF  Mismatch  Shown by                  Bench
=================  ============  =======  ======  ======  ============  ======  ======  ========  ========================  =====
out_low            ≤ 5.2 GHz     3.182    2.754   3.87    1.33 (ff)     met     ...     ...       schematic                 vco
out_high           ≥ 6.8 GHz     10.63    9.349   11.9    2.549 (ss)    met     ...     ...       schematic                 vco
band_overlap       ≥ 20 %        79.08    71.46   85.55   51.46 (ss)    met     ...     ...       schematic                 vco
div_low            ≤ 4.5 GHz     2.5      2.5     2.5     2 (tt)        met     ...     2.5       schematic                 div
div_high           ≥ 8 GHz       22.89    14.06   24      6.063 (ss)    met     ...     19.57     schematic                 div
div_mismatch_low   ≤ 4.5 GHz     2.5      ...     ...     2 (tt)        met     ...     ...       schematic                 divmc
div_mismatch_high  ≥ 8 GHz       19.57    ...     ...     11.57 (tt)    met     ...     ...       schematic                 divmc
jitter             ≤ 4 ps        1.571    2.151   1.236   1.849 (ss)    met     ...     ...       model                     model
jitter_stretch     ≤ 3 ps        1.571    2.151   1.236   0.8492 (ss)   met     ...     ...       model                     model
ref_spur           ≤ -35 dBc     -64.32   -56.98  -58.62  21.98 (ss)    met     ...     -59.14    schematic                 loop
ripple_jitter      ≤ 3 ps        0.5289   0.627   0.3795  2.373 (ss)    met     ...     ...       schematic                 loop
bandwidth          12 to 30 MHz  17.8     23.35   15.61   3.607 (ff)    met     ...     14.58     model                     model
phase_margin       ≥ 55 deg      65.52    59.19   64.82   4.191 (ss)    met     ...     64.17     model                     model
lock_time          ≤ 2000 ns     1618     1715    1590    285 (ss)      met     ...     ...       RTL and model             model
power              ≤ 20 mW       1.735    ...     ...     18.27 (tt)    met     ...     ...       schematic                 loop
lock_typical       ≤ 10 ps       4.777    ...     ...     5.223 (tt)    met     ...     ...       schematic                 loop
lock_corners       ≤ 10 ps       4.777    1.334   3.101   5.223 (tt)    met     ...     ...       schematic                 loop
model_agreement    ≤ 20 %        4.615    2.964   2.816   15.38 (tt)    met     ...     ...       schematic and model       loop
logic_bench        ≤ 0           0        ...     ...     0 (tt)        met     ...     ...       RTL and model             logic
logic_reset        ≤ 0           0        ...     ...     0 (tt)        met     ...     ...       RTL and model             logic
route_violations   ≤ 0           0        ...     ...     0 (tt)        met     ...     ...       routed layout of the RTL  flow
setup_slow         ≥ 0 ns        0.2884   ...     ...     0.2884 (tt)   met     ...     ...       routed layout of the RTL  flow
hold_slow          ≥ 0 ns        0.06277  ...     ...     0.06277 (tt)  met     ...     ...       routed layout of the RTL  flow
setup_fast         ≥ 0 ns        0.9504   ...     ...     0.9504 (tt)   met     ...     ...       routed layout of the RTL  flow
hold_fast          ≥ 0 ns        0.02437  ...     ...     0.02437 (tt)  met     ...     ...       routed layout of the RTL  flow
=================  ============  =======  ======  ======  ============  ======  ======  ========  ========================  =====

Rows of the project
~~~~~~~~~~~~~~~~~~~

==========================  =============  ========  ========  ========  ============  =======  ======  ========  ==============================================  =======
Row                         Limit          tt        ss        ff        Margin        Status   0.3 fF  Mismatch  Shown by                                        Bench
==========================  =============  ========  ========  ========  ============  =======  ======  ========  ==============================================  =======
loop_start_error            ≤ 10 MHz       0.1224    1.046     0.4833    8.954 (ss)    met      ...     ...       schematic                                       loop
bandwidth_typical           12 to 30 MHz   17.8      ...       ...       5.8 (tt)      met      ...     ...       model                                           model
lock_cases                  ≤ 0 checks     0         0         0         0 (tt)        met      ...     ...       RTL and model                                   model
startup_vctrl               ≤ 2 mV         0.4092    0.7468    0.7329    1.253 (ss)    met      ...     ...       schematic                                       startup
loop_ten_count              10 edges       10        10        10        0 (tt)        met      ...     ...       schematic                                       loop
loop_ten_correction         ≥ 0 %          102.1     102.7     97.73     97.73 (ff)    met      ...     ...       schematic                                       loop
div_startup                 ≤ 1200 cycles  110       143       116       1057 (ss)     met      ...     ...       schematic                                       div
div_trim_search             1              1         1         1         0 (tt)        met      ...     ...       schematic                                       div
vdd_bounce                  ≤ 35 mV        1.94      1.526     2.296     32.7 (ff)     met      ...     ...       schematic                                       loop
ripple_sweep_jitter         ≤ 3 ps         5.577     9.634     2.147     -6.634 (ss)   not met  ...     ...       model                                           model
ripple_model_agreement      -30 to 30 %    -55.68    -62.86    -48.72    -32.86 (ss)   not met  ...     ...       schematic                                       loop
drift_vctrl_low             ≥ 0.35 V       0.4146    0.3942    0.4276    0.04422 (ss)  met      ...     ...       schematic                                       drift
drift_vctrl_high            ≤ 0.5 V        0.4542    0.4423    0.4566    0.04339 (ff)  met      ...     ...       schematic                                       drift
drift_divides               ≥ 1            1         1         1         0 (tt)        met      ...     ...       schematic                                       drift
drift_bandwidth_low         ≥ 12 MHz       16.53     22.66     13.45     1.446 (ff)    met      ...     ...       model                                           drift
drift_bandwidth_high        ≤ 30 MHz       17.35     23.3      15.59     6.696 (ss)    met      ...     ...       model                                           drift
drift_phase_margin          ≥ 55 deg       65.28     59.22     63.65     4.224 (ss)    met      ...     ...       model                                           drift
mismatch_spur               ≤ -35 dBc      -59.14    ...       ...       24.14 (tt)    met      ...     ...       schematic, behavioural oscillator and dividers  coremc
mismatch_bandwidth_low      ≥ 12 MHz       14.58     ...       ...       2.578 (tt)    met      ...     ...       model                                           coremc
mismatch_bandwidth_high     ≤ 30 MHz       21.18     ...       ...       8.823 (tt)    met      ...     ...       model                                           coremc
mismatch_phase_margin       ≥ 55 deg       64.17     ...       ...       9.175 (tt)    met      ...     ...       model                                           coremc
mismatch_vctrl_low          ≥ 0.35 V       0.4255    ...       ...       0.07548 (tt)  met      ...     ...       schematic                                       coremc
mismatch_vctrl_high         ≤ 0.5 V        0.4482    ...       ...       0.05177 (tt)  met      ...     ...       schematic                                       coremc
mismatch_phase_offset       ≤ 100 %        35.53     ...       53.51     46.49 (ff)    met      ...     ...       schematic                                       coremc
mismatch_phase_bad          ≤ 0 cycles     0         ...       ...       0 (tt)        met      ...     ...       schematic, behavioural oscillator and dividers  coremc
phase_bad_level             ≤ 0.07 V       0.002005  0.001518  0.002747  0.06725 (ff)  met      ...     ...       schematic                                       loop
out_low_fast_hot            ≤ 5.2 GHz      ...       ...       4.946     0.2538 (ff)   met      ...     ...       schematic                                       vco
bandwidth_slow_cold         12 to 30 MHz   ...       22.69     ...       7.31 (ss)     met      ...     ...       model                                           model
phase_margin_slow_cold      ≥ 55 deg       ...       61.39     ...       6.387 (ss)    met      ...     ...       model                                           model
bandwidth_fast_hot_low      12 to 30 MHz   ...       ...       15.44     3.443 (ff)    met      ...     ...       model                                           model
phase_margin_fast_hot_low   ≥ 55 deg       ...       ...       63.96     8.964 (ff)    met      ...     ...       model                                           model
bandwidth_fast_hot_high     12 to 30 MHz   ...       ...       13.47     1.472 (ff)    met      ...     ...       model                                           model
phase_margin_fast_hot_high  ≥ 55 deg       ...       ...       63.66     8.66 (ff)     met      ...     ...       model                                           model
flow_utilization            ≤ 100 %        31        ...       ...       69 (tt)       met      ...     ...       routed layout of the RTL                        flow
==========================  =============  ========  ========  ========  ============  =======  ======  ========  ==============================================  =======

What each row holds
~~~~~~~~~~~~~~~~~~~

==========================  =============================================================================================================================================================================================================================================================================
Row                         Figure
==========================  =============================================================================================================================================================================================================================================================================
out_low                     Lowest output frequency reached over bands and the control window
out_high                    Highest output frequency reached over bands and the control window
band_overlap                Smallest overlap of adjacent bands within 5.2-6.8 GHz, as a share of the band's own span
div_low                     Lowest input frequency that the trimmed divide-by-4 divides correctly, once it is dividing. From rest it is started at the start step's frequency (div_startup), and at fast devices, 105 °C and 0.665 V it was seen failing to start from rest at 4.5 GHz
div_high                    Highest input frequency that the trimmed divide-by-4 divides correctly, once it is dividing, as for div_low
div_mismatch_low            Lowest divided input frequency, worst of the mismatch seeds after trim
div_mismatch_high           Highest divided input frequency, worst of the mismatch seeds after trim
jitter                      Integrated jitter 10 kHz-100 MHz, estimated from .noise and the impulse sensitivity function (model)
jitter_stretch              Stretch: integrated jitter within the same power
ref_spur                    Reference spur at the output in lock (transistors)
ripple_jitter               Peak-to-peak output jitter for 5 mVpp, 100 MHz supply ripple, deterministic, on the settled whole core (transistors)
bandwidth                   Closed-loop -3 dB bandwidth of the reference-to-output phase transfer (model)
phase_margin                Phase margin of the open-loop gain, with sampling delay and regulator pole (model)
lock_time                   Enable to lock, with band search and divider bias trim, RTL against the model
power                       Supply power of every analog block in lock (transistors)
lock_typical                Largest phase error over the last 8 reference cycles of the transistor loop, typical corner
lock_corners                Largest phase error over the last 8 reference cycles of the transistor loop
model_agreement             Largest difference of model and transistor phase error after the phase step, as a share of the step
logic_bench                 Failed checks of the self-checking logic bench, closed around the model
logic_reset                 Outputs unknown after reset in the Icarus reset test
route_violations            Detailed-route violations of the logic's layout
setup_slow                  Setup slack at the slow library with 5% derate
hold_slow                   Hold slack at the slow library with 5% derate
setup_fast                  Setup slack at the fast library with 5% derate
hold_fast                   Hold slack at the fast library with 5% derate
loop_start_error            Output frequency error of the preset state that the closed-loop runs start from
bandwidth_typical           The bandwidth row's limits at the typical corner alone, which the pump's planted fault reruns in one model bench where the row at every corner takes three in turn
lock_cases                  Failed checks of the cases of pll_ctrl that the corner changes, run in the model bench against that run's parameters: the calibration and lock from four start phases, and the pump held off with the band one step either side of the search's
startup_vctrl               Distance of vctrl from vmid at the end of the start step (96 reference cycles, 240 ns), with bias and filter starting from 0 V and preset on
loop_ten_count              div_clk edges in the first ten reference cycles of the whole settling on the transistor core
loop_ten_correction         How far the phase error moves toward zero over the first ten reference cycles of the whole settling on the transistor core, as a share of its first error
div_startup                 Input cycles from the start of a supply ramp until div4 divides for good, with no initial condition
div_trim_search             1 where the search of the trim window outward from the centre code, which the benches other than div use, picks the same trim_p as the logic's whole sweep, both applied to the div bench's sixteen counts
vdd_bounce                  Peak-to-peak of the die-side vdd from the core's own switching, behind the package's 0.1 ohm and 100 pH, over the last 32 settled cycles of the whole settling, before the ripple starts
ripple_sweep_jitter         Largest peak-to-peak output jitter for 5 mVpp of supply ripple on the board's side of the package, over 1 to 100 MHz (model)
ripple_model_agreement      The model's ripple jitter at 100 MHz less that of the settled whole transistor core, as a share of the transistors' figure, both from the loop bench's own fit and run
drift_vctrl_low             Lowest 6.4 GHz control voltage with band and trim_p chosen at one end of -40 to 105 C and the part at the other, both ways
drift_vctrl_high            Highest 6.4 GHz control voltage with band and trim_p chosen at one end of -40 to 105 C and the part at the other, both ways
drift_divides               1 where the divider chain, driven by the drifted ring's tap, divides 6.4 GHz by 16 at the held trim_p, both ways
drift_bandwidth_low         Lower closed-loop bandwidth of the two drifted lock points, with the blocks measured there (model)
drift_bandwidth_high        Higher closed-loop bandwidth of the two drifted lock points, with the blocks measured there (model)
drift_phase_margin          Lower phase margin of the two drifted lock points, with the blocks measured there (model)
mismatch_spur               Reference spur at the output with threshold mismatch on every device of the bias, pump, PFD, filter and regulator, worst of eight fixed seeds, each over ten reference cycles from the seed's own lock state with the reference aligned
mismatch_bandwidth_low      Lower of the lowest seed's closed-loop bandwidth and its mean - k*sigma over the seeds, from the model with each seed's band, tuning, pump, regulator and PFD measured on its own part
mismatch_bandwidth_high     Higher of the highest seed's closed-loop bandwidth and its mean + k*sigma over the seeds, from the model with each seed's blocks measured on its own part
mismatch_phase_margin       Lower of the lowest seed's phase margin and its mean - k*sigma over the seeds, from the model with each seed's blocks measured on its own part
mismatch_vctrl_low          Lower of the lowest seed's 6.4 GHz control voltage and its mean - k*sigma, each seed at the band that the logic's search picks on its own part, from free runs of bias, filter, regulator, ring, splitter and dividers
mismatch_vctrl_high         Higher of the highest seed's 6.4 GHz control voltage and its mean + k*sigma, each seed at the band that the logic's search picks on its own part
mismatch_phase_offset       Static phase offset in lock as a share of half the seed's phase_bad window (the model's window), the higher of the worst seed and mean + k*sigma of its size
mismatch_phase_bad          Reference cycles of the last 32 of forty in which phase_bad is above vdd/2 at the reference's rising edge, where the logic samples it, for the two seeds that end their ten spur cycles farthest from the reference, on the deck with the behavioural oscillator and dividers
phase_bad_level             Highest level of phase_bad over the last 32 reference cycles of the whole settling, when the loop is locked
out_low_fast_hot            Lowest output frequency over bands and the control window, fast devices at 105 C and 0.665 V (temp 105, vdd 0.665)
bandwidth_slow_cold         Closed-loop -3 dB bandwidth of the reference-to-output phase transfer (model), slow devices at -40 C (temp -40)
phase_margin_slow_cold      Phase margin of the loop (model), slow devices at -40 C (temp -40)
bandwidth_fast_hot_low      Closed-loop -3 dB bandwidth of the reference-to-output phase transfer (model), fast devices at 105 C and 0.665 V (temp 105, vdd 0.665)
phase_margin_fast_hot_low   Phase margin of the loop (model), fast devices at 105 C and 0.665 V (temp 105, vdd 0.665)
bandwidth_fast_hot_high     Closed-loop -3 dB bandwidth of the reference-to-output phase transfer (model), fast devices at 105 C and 0.735 V (temp 105, vdd 0.735)
phase_margin_fast_hot_high  Phase margin of the loop (model), fast devices at 105 C and 0.735 V (temp 105, vdd 0.735)
flow_utilization            Standard-cell utilization of the logic's floorplan (set to 30%)
==========================  =============================================================================================================================================================================================================================================================================

Jitter by source
~~~~~~~~~~~~~~~~

Integrated over 10 kHz to 100 MHz by the model, from .noise and slew estimates of each block at the
corner in the same run.

=======================================  ====  ====  ====
Source (ps rms)                          tt    ss    ff
=======================================  ====  ====  ====
ring                                     0.97  1.45  0.68
filter resistor                          1.04  1.26  0.89
charge pump                              0.29  0.38  0.24
regulator                                0.57  0.84  0.44
divider chain, PFD and reference buffer  0.17  0.27  0.12
reference                                0.09  0.10  0.09
total, root sum of squares               1.57  2.15  1.24
=======================================  ====  ====  ====

Output phase noise
~~~~~~~~~~~~~~~~~~

Every source together through the closed loop, from the model at the corner's lock point in the
same run. The kit's model cards carry no noise parameters, so every device's flicker noise rests on
the BSIM-CMG defaults, and with it the flicker parts of the figures at 10 and 100 kHz (the pump's,
the regulator's and, through the loop, the ring's). The ring's flicker is taken device by device,
each device weighted by its own impulse sensitivity.

===============  ======  ======  ======
Offset (dBc/Hz)  tt      ss      ff
===============  ======  ======  ======
10 kHz           -114.3  -112.3  -115.9
100 kHz          -114.0  -111.9  -115.8
1 MHz            -106.4  -103.1  -110.3
10 MHz           -101.0  -99.0   -102.5
===============  ======  ======  ======

Jitter transfer
~~~~~~~~~~~~~~~

The reference-to-output phase transfer of the edge model at the corner's lock point in the same
run. Peaking is its largest gain, and 0 dB where the gain never rises above one.

=====================  =====  =====  =====
Figure (model)         tt     ss     ff
=====================  =====  =====  =====
-3 dB bandwidth (MHz)  17.80  23.35  15.61
peaking (dB)           0.93   0.64   1.43
=====================  =====  =====  =====

Loop over temperature drift and crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drift bench chooses band and trim_p at one end of −40 to 105 °C and measures the blocks and the
model's loop with the part at the other end, at each corner's devices and supply in the same run.

===================================================  =====  =====  =====
Figure (model)                                       tt     ss     ff
===================================================  =====  =====  =====
bandwidth, codes at 105 °C, part at −40 °C (MHz)     17.35  22.66  15.59
bandwidth, codes at −40 °C, part at 105 °C (MHz)     16.53  23.30  13.45
phase margin, codes at 105 °C, part at −40 °C (deg)  66.06  61.41  64.82
phase margin, codes at −40 °C, part at 105 °C (deg)  65.28  59.22  63.65
===================================================  =====  =====  =====

The model bench's bandwidth and phase margin are rows of their own at the crossings below. The other row at a
crossing is out_low_fast_hot (temp 105, vdd 0.665). A crossing whose row the run did not hold reads not run.

=============================  ===============  ==================
Crossing (model)               Bandwidth (MHz)  Phase margin (deg)
=============================  ===============  ==================
slow devices, −40 °C, 0.665 V  22.69            61.4
fast devices, 105 °C, 0.665 V  15.44            64.0
fast devices, 105 °C, 0.735 V  13.47            63.7
=============================  ===============  ==================

Pump matching over the control window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Up less dn current at icp code 1, as a percent of their mean, from the model bench's pump
testbench (schematic) at each corner in the same run. A positive figure is a stronger up current.

==============================  =====  =====  =====
vctrl (%)                       tt     ss     ff
==============================  =====  =====  =====
0.35 V, low end of the window   +1.39  +4.99  +2.03
lock voltage                    -1.66  +1.39  -1.65
0.50 V, high end of the window  -4.36  -9.51  -3.26
==============================  =====  =====  =====

Power by block
~~~~~~~~~~~~~~

Schematic figures of the vco and loop benches at tt in the same run, and the flow's power report
of the routed layout of the RTL at OpenSTA's default switching activity.

======================================================================================  =====  ==========================================
Block                                                                                   mW     Bench
======================================================================================  =====  ==========================================
regulator and ring on their own supply, at the search band and vmid                     0.92   vco
the rest of the core (bias, splitter, divider chain, PFD, pump, filter), by difference  0.82   loop less vco
analog core in lock                                                                     1.73   loop, settled cycles of the whole settling
pll_ctrl at 400 MHz (the flow's power report)                                           0.556  flow
total                                                                                   2.29   ...
======================================================================================  =====  ==========================================

Open items
~~~~~~~~~~

===============================  ===============================================================================================================================  =============================================================================================================================================================================================================================================================
Item                             Best figure                                                                                                                      Reason
===============================  ===============================================================================================================================  =============================================================================================================================================================================================================================================================
crossings-startup-passives       vctrl less vmid of -0.95 and 0.39 mV at the two passive crossings against the 2 mV of startup_vctrl (schematic, commit 2d92ef2)  tool: `signoff sim --at cscale=0.8` of the startup deck stops with "the deck of bench startup never uses {cscale}", because signoff looks for {cscale} in the deck's own text only.
flow-cpu                         431 CPU-seconds in the clean-clone CI run at commit 238287b                                                                      the flow bench needs more than the 6 CPU-minutes that the plan gave it, because the library's router cannot route this logic in that time.
lock-time-margin                 1655 ns at ss (model bench at commit 7f0e8e3)                                                                                    lock_time keeps less than 20% of its 2 us at tt and ss.
coremc-cpu                       1794 CPU-seconds over both corners (signoff sim at commits fba8b5e and c3da78c)                                                  the coremc bench needs more than the 20 CPU-minutes that the plan gives it.
coremc-deck-start                mismatch_phase_bad reads 0 cycles at tt on the present start (CI run at commit 238287b)                                          coremc's behavioural deck starts from an operating point, not from a running state, so its forty-cycle figures may carry the tail of the start.
wire-study-current               101 of 102 rows met at 0.3 fF (make wires at commit a521e8d), and all eight coremc rows met at 0.3 fF at commit 898ac78          the doubled wire load study is from commit a521e8d and has not been run on the present design.
spur-window                      -57.0 dBc at ss on the 32-cycle window, against the specification's -35 dBc (CI run at commit b967fa4)                           the loop bench reads ref_spur over the last 32 cycles of the settling, which at ss now hold the overshoot's return, so the figure is not a steady-state spur.
bandwidth-passives-high          11.26 MHz at ff with passives +20% (make crossings at commit 898ac78)                                                            the model's bandwidth misses the specification's 12 MHz at fast devices with passives +20%, a crossing that no corner runs.
filter-fit-passives-low          none, the bench stops (make crossings at commit 898ac78)                                                                         the model bench stops at slow devices with passives -20%, because the loop filter's impedance with the regulator's load is 7.0% off R in series with C1 shunted by C2, against the bench's 5%.
div-passives-high                none, the bench stops (make crossings at commit 898ac78)                                                                         the div bench stops at fast devices with passives +20%, its first chain run ending with "timestep too small, trouble with node iref" at 1.16 ns.
pll:spec:ripple_sweep_jitter     1.72 ps at ff, and 9.63 ps at ss (model, CI runs at commits d67fec6 and b967fa4)                                                 the band gates' supply follows vdd below the 4 MHz corner of Rband and Cband, and the loop leaves most of a 1 to 5 MHz frequency disturbance in the output, so the model's ripple jitter for 5 mVpp peaks near 2 to 5 MHz.
pll:spec:ripple_model_agreement  -47.6% at ff (loop bench, CI run at commit d67fec6)                                                                              the model's ripple jitter at 100 MHz reads 48 to 76% below the transistors', because a path that the model leaves out carries most of the 100 MHz jitter.
ripple-sweep-run                 none, not run                                                                                                                    `make ripple-sweep` has not run.
splitter-coupling-load           none, not run                                                                                                                    the splitter's 3 fF and 1 MOhm coupling onto its first stage's input is of the same kind as the divider's coupled clock nets, but `make divider-study` loads only the divider's four nets (cdivclk), so the splitter's input has not been run with 2 fF more.
cpu-budget                       10086 CPU-seconds (CI run at commit 753ec32)                                                                                     the whole `signoff run` took more than the 170 CPU-minutes that the plan gives it.
===============================  ===============================================================================================================================  =============================================================================================================================================================================================================================================================

.. end of the generated tables

Mismatch of the analog core
---------------------------

The coremc bench puts the specification's threshold mismatch (12 mV sigma for one fin, scaled by one over
the square root of the fin count) on every device of the bias, pump, PFD, filter, regulator, ring and
splitter, for eight fixed seeds at tt, and on the pump and PFD at ff. Each seed's band, tuning, pump,
regulator and PFD are measured on its own part, and the model gives its loop figures. k = 4.815 is the
one-sided normal tolerance factor for eight samples that bounds 99.865% of parts with 90% confidence. The
figures are from the schematic and the model in the clean-clone CI run at commit b967fa4, with the bias
and pump sized for matching, the regulator's pair wide and its tail saturated, and the pump three
quarters on iptat.

=============================  ============  ============  ============  ============  ================
Figure at tt                   Worst seed    Mean          Sigma         Mean ± k·σ    Limit
=============================  ============  ============  ============  ============  ================
Bandwidth                      17.05 MHz     17.88 MHz     0.69 MHz      14.58 MHz     12 to 30 MHz
                               19.02 MHz                                 21.18 MHz
Phase margin                   65.06°        65.48°        0.27°         64.17°        ≥ 55°
Lock control voltage           0.433 V       0.437 V       2.4 mV        0.425 V       0.35 to 0.50 V
                               0.440 V                                   0.448 V
Static phase offset, share     19.8%         13.2%         4.6%          35.5%         ≤ 100% of half
of half the phase_bad window                                                           the window
=============================  ============  ============  ============  ============  ================

The forty-cycle runs of the two seeds farthest from the reference after ten cycles set phase_bad in none of
their last 32 reference cycles, and the worst seed's reference spur is −59.14 dBc. Every seed takes band 8.
At ff the static phase offset's share reads 53.5% at mean + k·σ.

The lock control voltage's k·σ shift is 11.4 mV. The drift bench's lowest lock voltage at tt (0.4146 V in
the same run) clears the control window by 64.6 mV. vmid comes from resistors onto a 64-fin diode, whose
threshold mismatch (12 mV/√64, 1.5 mV sigma) reaches vmid at the divider's share of about 0.6, and a seed's
lock voltage follows vmid only where its band changes. The rebuilt regulator's offset (sigma 1.90 mV over 16 seeds at tt in its design run) leaves the
spread to the pump and the ring. The lower bandwidth bound keeps 2.58 MHz, set mostly by the spread of the
pump current (25.3 to 27.6 µA up at code 1).

Divider technique
-----------------

The first divider follows "A Tunable 30–124 GHz Frequency Divider-by-4 in 22 nm FDSOI CMOS" (Section II).
Its four dynamic CML latches form a ring that oscillates on its own, and the clock on the tails and, in
inverse phase, on the PMOS load gates pulls that oscillation into division by 4. The load modulation is what
makes it divide. With the load gates tied to vb_p the same latches divide nowhere on the grid below, and
with the ring's tap held at its mean they run freely at a rate set by trim_p. Every figure in this section
is from the schematic, made by ``make divider-study`` at commit b811b2e on the cells and tap shape of the
div bench runs at the product's coupling load.

Division ranges at trim_n 8, from a grid of 0.5 to 2.5 GHz in 0.5 GHz steps and 3 to 30 GHz in 1 GHz
steps, each edge bisected three times towards its failing neighbour. A point divides when every CML period
is 4 input periods and every div_clk period 16, within 3% and 2%, over three div_clk periods after two of
settling.

======  ===============================  ================================  =================================
Corner  Load modulation, trim_p 8 (GHz)  Loads tied to vb_p, trim_p 8      Loads tied to vb_p, trim_p 15
======  ===============================  ================================  =================================
tt      1.0 to 22.9                      none                              none
ss      1.0 to 14.4                      none                              none
ff      1.375 to 30 or above             not run, see below                not run, see below
======  ===============================  ================================  =================================

The lower edges lie between 0.94 and 1.0 GHz at tt and ss. At ff the first run with tied loads (1.5 GHz)
stopped with "timestep too small" on iref at 4 ps, so the tied ranges at ff are missing (Design failures,
Divider study).

These ranges, the rows div_low and div_high and the f_min and f_max of the coupling table below are those of
a divider that is already dividing, because each edge run starts it in one of its four dividing states.
From rest the divider is started at the start step's frequency, band 8 at vmid, which row div_startup
covers. From rest it was seen failing to start at fast devices, 105 °C and 0.665 V, trim_p 8, driven at
4.5 GHz by the ring on band 0 and the splitter. From its all-equal state, and from a 1 ns supply ramp with
no initial condition, it stayed in the all-equal state and never divided, while started at a band's vmid
frequency and then slowed to 4.5 GHz it divided correctly. No bench of the project runs that case.

With the tap held at its mean the latches toggle at the rates below. div_clk follows the CML output up to
trim_p 12 at tt, 11 at ss and 13 at ff, and at the stronger codes it stops. The counts are those that the
logic reads of such a div_clk in its 10-cycle trim window and 32-cycle band window, before the wrap of its
8-bit counter above 255.

======  ========  ================  =============  ==========  ==========
Corner  trim_p    CML output (GHz)  div_clk (GHz)  Trim count  Band count
======  ========  ================  =============  ==========  ==========
tt      0         2.07              0.517          12          41
tt      8         5.82              1.45           36          116
tt      12        8.83              2.21           55          176
tt      13 to 15  10.2 to 13.6      stopped        0           0
ss      0         1.56              0.389          9           31
ss      1         1.71              0.427          10          34
ss      8         4.10              1.02           25          81
ss      11        5.51              1.38           34          110
ss      12 to 15  stopped           stopped        0           0
ff      0         2.95              0.738          18          59
ff      8         8.55              2.14           53          170
ff      13        14.6              3.65           91          291
ff      14, 15    15.8, 18.2        stopped        0           0
======  ========  ================  =============  ==========  ==========

Every code is in ``build/divider/table.rst`` of the same run. A stopped ring therefore still gives a
div_clk. At ss its trim reads plausible counts (9 to 14) at trim_p 0 to 4 and picks trim_p 1, whose band
count of 34 passes the final band's limits at band 0. The band search now also fails when its first two
trials, four bands apart, count within one of each other, and the logic bench's stopped-ring case holds
cal_fail with the loop open at every corner (logic bench, ``signoff sim signoff/pll.toml logic`` at commit
09e7b3e, 57 cases and no failure).

Each coupled net (tail_clk, tail_clkb, load_clk, load_clkb) carries 0.15 fF of wire behind its 2 fF
coupling capacitor. The div bench with 2 fF more on each of the four (``signoff sim signoff/pll.toml div --at cdivclk=2f``, the
product's cdivclk being 0) keeps the specification's 4.5 to 8 GHz after trim at every corner, so the
coupling was not changed.

======  =======  =======  ==============  ==============  ==============
Corner  cdivclk  trim_p   f_min (GHz)     f_max (GHz)     Start-up cycles
======  =======  =======  ==============  ==============  ==============
tt      0        8        2.5             22.89           110
tt      2 fF     8        2.5             19.58           135
ss      0        8        2.5             14.13           146
ss      2 fF     7        2.5             12.39           147
ff      0        8        2.5             24              112
ff      2 fF     8        2.667           24              118
======  =======  =======  ==============  ==============  ==============

The bench's search stops at 2.5 and 24 GHz, so those figures mean the edge lies beyond them. At 0 the tt
run prints the same figures as the CI run at commit 753ec32, apart from CPU time.

Control logic layout
--------------------

``pll_ctrl`` is synthesised at the slow library and placed and routed by the kit's stock OpenROAD flow
scripts, with repair and timing at the slow and the fast library and a 5% derate (0.95 early, 1.05 late).
ref_clk is constrained at 2500 ps and div_clk at 1250 ps, because the band search runs the ring up to about
11.9 GHz at ff. The routed block is timed once with each library alone on the flow's extracted parasitics.
Its route violations, slacks and power are rows of the tables above (view "routed layout of the RTL"). The
flow's own LVS step fails as installed on this machine, so no LVS of the logic was run.

Planted faults
--------------

Each fault is a patch that the sign-off applies to a copy of the project, and it must turn a met row into a
missed one. In the CI run at commit 9364c49 the faulted copies gave a bandwidth of 8.15, 8.13 and 11.72 MHz
at tt, ss and ff, band 0 at 5.47 GHz, 29 failed checks of the logic bench and a utilization of 321%, so
every fault was caught.

==============================  ======================================================  ===================
Fault                           Slip                                                    Row that catches it
==============================  ======================================================  ===================
pump_reference_doubled          the pump's reference device has 44 fins for 22, so      bandwidth (model)
                                every pump current halves
band_capacitor_digit            the largest band capacitor at the tap is 8 fF for 80    out_low_fast_hot
band_search_no_final_count      the band search skips its count at the final band       logic_bench
                                (design review R7)
flow_die_too_small              the floorplan is drawn for 300% utilization for 30%     flow_utilization
==============================  ======================================================  ===================

Plots
-----

.. image:: tuning.png
   :alt: Tuning curves of every band at tt, ss and ff (vco bench, schematic)

.. image:: lock_tt.png
   :alt: Phase error after a 100 ps reference step at tt, settling run and model

.. image:: noise_ss.png
   :alt: Output phase noise by source at ss (model)

.. image:: pll_ctrl_layout.png
   :alt: Routed layout of pll_ctrl (stock OpenROAD flow, asap7)

