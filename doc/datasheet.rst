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
no working trim code, or a final count out of its limits, sets ``cal_fail`` and leaves the loop open, and so
does a loop that does not lock within 256 reference cycles of closing. The loop closes 1267.5 ns after
``enable``, and the lock time over four start phases of div_clk is at most 1607.5, 1770 and 1570 ns at tt,
ss and ff, against the specification's 2 µs (model, the lock run of the RTL against the model bench's
parameters at commit 0dd938b; the CI run's figures are in the table below). At ss the phase that leaves
the search on band 9 gives the longest, and the margin there is open (pending row lock-time-margin).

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

.. the tables below are written by ``make datasheet``, and edits to them are lost

Figures at 0.15 fF are from the sign-off run at commit 238287b, which ended 2026-12-23T03:41:19Z with exit code 0.

Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~

=================  ============  =======  ======  ======  ============  ======  ======  ========  ========================  =====
Row                Limit         tt       ss      ff      Margin        Status  0.3 fF  Mismatch  Shown by                  Bench
=================  ============  =======  ======  ======  ============  ======  ======  ========  ========================  =====
out_low            ≤ 5.2 GHz     3.147    2.756   3.813   1.387 (ff)    met     ...     ...       schematic                 vco
out_high           ≥ 6.8 GHz     10.63    9.458   11.88   2.658 (ss)    met     ...     ...       schematic                 vco
band_overlap       ≥ 20 %        79.52    73.37   85.78   53.37 (ss)    met     ...     ...       schematic                 vco
div_low            ≤ 4.5 GHz     2.5      2.5     2.5     2 (tt)        met     ...     2.5       schematic                 div
div_high           ≥ 8 GHz       22.89    14.14   24      6.14 (ss)     met     ...     19.57     schematic                 div
div_mismatch_low   ≤ 4.5 GHz     2.5      ...     ...     2 (tt)        met     ...     ...       schematic                 divmc
div_mismatch_high  ≥ 8 GHz       19.57    ...     ...     11.57 (tt)    met     ...     ...       schematic                 divmc
jitter             ≤ 4 ps        1.672    2.348   1.29    1.652 (ss)    met     ...     ...       model                     model
jitter_stretch     ≤ 3 ps        1.672    2.348   1.29    0.6517 (ss)   met     ...     ...       model                     model
ref_spur           ≤ -35 dBc     -63.11   -69.25  -53.91  18.91 (ff)    met     ...     -57.08    schematic                 loop
ripple_jitter      ≤ 3 ps        0.6253   0.7101  0.4374  2.29 (ss)     met     ...     ...       schematic                 loop
bandwidth          12 to 30 MHz  17.28    15.69   20.14   3.692 (ss)    met     ...     12.23     model                     model
phase_margin       ≥ 55 deg      66.01    64.22   64.96   9.22 (ss)     met     ...     62.45     model                     model
lock_time          ≤ 2000 ns     1608     1680    1558    320 (ss)      met     ...     ...       RTL and model             model
power              ≤ 20 mW       1.757    ...     ...     18.24 (tt)    met     ...     ...       schematic                 loop
lock_typical       ≤ 10 ps       4.817    ...     ...     5.183 (tt)    met     ...     ...       schematic                 loop
lock_corners       ≤ 10 ps       4.817    4.735   3.905   5.183 (tt)    met     ...     ...       schematic                 loop
model_agreement    ≤ 20 %        4.326    4.694   3.491   15.31 (ss)    met     ...     ...       schematic and model       loop
logic_bench        ≤ 0           0        ...     ...     0 (tt)        met     ...     ...       RTL and model             logic
logic_reset        ≤ 0           0        ...     ...     0 (tt)        met     ...     ...       RTL and model             logic
route_violations   ≤ 0           0        ...     ...     0 (tt)        met     ...     ...       routed layout of the RTL  flow
setup_slow         ≥ 0 ns        0.3905   ...     ...     0.3905 (tt)   met     ...     ...       routed layout of the RTL  flow
hold_slow          ≥ 0 ns        0.05396  ...     ...     0.05396 (tt)  met     ...     ...       routed layout of the RTL  flow
setup_fast         ≥ 0 ns        0.947    ...     ...     0.947 (tt)    met     ...     ...       routed layout of the RTL  flow
hold_fast          ≥ 0 ns        0.01938  ...     ...     0.01938 (tt)  met     ...     ...       routed layout of the RTL  flow
=================  ============  =======  ======  ======  ============  ======  ======  ========  ========================  =====

Rows of the project
~~~~~~~~~~~~~~~~~~~

=======================  =============  ========  ========  ========  ============  ======  ======  ========  ==============================================  =======
Row                      Limit          tt        ss        ff        Margin        Status  0.3 fF  Mismatch  Shown by                                        Bench
=======================  =============  ========  ========  ========  ============  ======  ======  ========  ==============================================  =======
loop_start_error         ≤ 10 MHz       0.1164    0.1979    4.402     5.598 (ff)    met     ...     ...       schematic                                       loop
bandwidth_typical        12 to 30 MHz   17.28     ...       ...       5.275 (tt)    met     ...     ...       model                                           model
lock_cases               ≤ 0 checks     0         0         0         0 (tt)        met     ...     ...       RTL and model                                   model
startup_vctrl            ≤ 2 mV         0.4305    0.07576   0.5174    1.483 (ff)    met     ...     ...       schematic                                       startup
loop_ten_count           10 edges       10        10        10        0 (tt)        met     ...     ...       schematic                                       loop
loop_ten_correction      ≥ 0 %          100.6     94.47     101       94.47 (ss)    met     ...     ...       schematic                                       loop
div_startup              ≤ 1200 cycles  110       146       114       1054 (ss)     met     ...     ...       schematic                                       div
div_trim_search          1              1         1         1         0 (tt)        met     ...     ...       schematic                                       div
vdd_bounce               ≤ 35 mV        1.937     1.517     2.282     32.72 (ff)    met     ...     ...       schematic                                       loop
drift_vctrl_low          ≥ 0.35 V       0.3855    0.3629    0.4019    0.01285 (ss)  met     ...     ...       schematic                                       drift
drift_vctrl_high         ≤ 0.5 V        0.4783    0.468     0.4738    0.02168 (tt)  met     ...     ...       schematic                                       drift
drift_divides            ≥ 1            1         1         1         0 (tt)        met     ...     ...       schematic                                       drift
drift_bandwidth_low      ≥ 12 MHz       16        21.55     13.21     1.211 (ff)    met     ...     ...       model                                           drift
drift_bandwidth_high     ≤ 30 MHz       17.13     22.61     16.1      7.389 (ss)    met     ...     ...       model                                           drift
drift_phase_margin       ≥ 55 deg       64.52     58.51     63.07     3.514 (ss)    met     ...     ...       model                                           drift
mismatch_spur            ≤ -35 dBc      -57.08    ...       ...       22.08 (tt)    met     ...     ...       schematic, behavioural oscillator and dividers  coremc
mismatch_bandwidth_low   ≥ 12 MHz       12.23     ...       ...       0.2257 (tt)   met     ...     ...       model                                           coremc
mismatch_bandwidth_high  ≤ 30 MHz       24.69     ...       ...       5.309 (tt)    met     ...     ...       model                                           coremc
mismatch_phase_margin    ≥ 55 deg       62.45     ...       ...       7.453 (tt)    met     ...     ...       model                                           coremc
mismatch_vctrl_low       ≥ 0.35 V       0.3949    ...       ...       0.04494 (tt)  met     ...     ...       schematic                                       coremc
mismatch_vctrl_high      ≤ 0.5 V        0.4705    ...       ...       0.0295 (tt)   met     ...     ...       schematic                                       coremc
mismatch_phase_offset    ≤ 100 %        37.71     ...       51.74     48.26 (ff)    met     ...     ...       schematic                                       coremc
mismatch_phase_bad       ≤ 0 cycles     0         ...       ...       0 (tt)        met     ...     ...       schematic, behavioural oscillator and dividers  coremc
phase_bad_level          ≤ 0.07 V       0.002005  0.001518  0.002742  0.06726 (ff)  met     ...     ...       schematic                                       loop
out_low_fast_hot         ≤ 5.2 GHz      ...       ...       4.934     0.2664 (ff)   met     ...     ...       schematic                                       vco
flow_utilization         ≤ 100 %        31        ...       ...       69 (tt)       met     ...     ...       routed layout of the RTL                        flow
=======================  =============  ========  ========  ========  ============  ======  ======  ========  ==============================================  =======

What each row holds
~~~~~~~~~~~~~~~~~~~

=======================  =============================================================================================================================================================================================================================================================================
Row                      Figure
=======================  =============================================================================================================================================================================================================================================================================
out_low                  Lowest output frequency reached over bands and the control window
out_high                 Highest output frequency reached over bands and the control window
band_overlap             Smallest overlap of adjacent bands within 5.2-6.8 GHz, as a share of the band's own span
div_low                  Lowest input frequency that the trimmed divide-by-4 divides correctly
div_high                 Highest input frequency that the trimmed divide-by-4 divides correctly
div_mismatch_low         Lowest divided input frequency, worst of the mismatch seeds after trim
div_mismatch_high        Highest divided input frequency, worst of the mismatch seeds after trim
jitter                   Integrated jitter 10 kHz-100 MHz, estimated from .noise and the impulse sensitivity function (model)
jitter_stretch           Stretch: integrated jitter within the same power
ref_spur                 Reference spur at the output in lock (transistors)
ripple_jitter            Peak-to-peak output jitter for 5 mVpp, 100 MHz supply ripple, deterministic, on the settled whole core (transistors)
bandwidth                Closed-loop -3 dB bandwidth of the reference-to-output phase transfer (model)
phase_margin             Phase margin of the open-loop gain, with sampling delay and regulator pole (model)
lock_time                Enable to lock, with band search and divider bias trim, RTL against the model
power                    Supply power of every analog block in lock (transistors)
lock_typical             Largest phase error over the last 8 reference cycles of the transistor loop, typical corner
lock_corners             Largest phase error over the last 8 reference cycles of the transistor loop
model_agreement          Largest difference of model and transistor phase error after the phase step, as a share of the step
logic_bench              Failed checks of the self-checking logic bench, closed around the model
logic_reset              Outputs unknown after reset in the Icarus reset test
route_violations         Detailed-route violations of the logic's layout
setup_slow               Setup slack at the slow library with 5% derate
hold_slow                Hold slack at the slow library with 5% derate
setup_fast               Setup slack at the fast library with 5% derate
hold_fast                Hold slack at the fast library with 5% derate
loop_start_error         Output frequency error of the preset state that the closed-loop runs start from
bandwidth_typical        The bandwidth row's limits at the typical corner alone, which the pump's planted fault reruns in one model bench where the row at every corner takes three in turn
lock_cases               Failed checks of the cases of pll_ctrl that the corner changes, run in the model bench against that run's parameters: the calibration and lock from four start phases, and the pump held off with the band one step either side of the search's
startup_vctrl            Distance of vctrl from vmid at the end of the start step (96 reference cycles, 240 ns), with bias and filter starting from 0 V and preset on
loop_ten_count           div_clk edges in the first ten reference cycles of the whole settling on the transistor core
loop_ten_correction      How far the phase error moves toward zero over the first ten reference cycles of the whole settling on the transistor core, as a share of its first error
div_startup              Input cycles from the start of a supply ramp until div4 divides for good, with no initial condition
div_trim_search          1 where the search of the trim window outward from the centre code, which the benches other than div use, picks the same trim_p as the logic's whole sweep, both applied to the div bench's sixteen counts
vdd_bounce               Peak-to-peak of the die-side vdd from the core's own switching, behind the package's 0.1 ohm and 100 pH, over the last 32 settled cycles of the whole settling, before the ripple starts
drift_vctrl_low          Lowest 6.4 GHz control voltage with band and trim_p chosen at one end of -40 to 105 C and the part at the other, both ways
drift_vctrl_high         Highest 6.4 GHz control voltage with band and trim_p chosen at one end of -40 to 105 C and the part at the other, both ways
drift_divides            1 where the divider chain, driven by the drifted ring's tap, divides 6.4 GHz by 16 at the held trim_p, both ways
drift_bandwidth_low      Lower closed-loop bandwidth of the two drifted lock points, with the blocks measured there (model)
drift_bandwidth_high     Higher closed-loop bandwidth of the two drifted lock points, with the blocks measured there (model)
drift_phase_margin       Lower phase margin of the two drifted lock points, with the blocks measured there (model)
mismatch_spur            Reference spur at the output with threshold mismatch on every device of the bias, pump, PFD, filter and regulator, worst of eight fixed seeds, each over ten reference cycles from the seed's own lock state with the reference aligned
mismatch_bandwidth_low   Lower of the lowest seed's closed-loop bandwidth and its mean - k*sigma over the seeds, from the model with each seed's band, tuning, pump, regulator and PFD measured on its own part
mismatch_bandwidth_high  Higher of the highest seed's closed-loop bandwidth and its mean + k*sigma over the seeds, from the model with each seed's blocks measured on its own part
mismatch_phase_margin    Lower of the lowest seed's phase margin and its mean - k*sigma over the seeds, from the model with each seed's blocks measured on its own part
mismatch_vctrl_low       Lower of the lowest seed's 6.4 GHz control voltage and its mean - k*sigma, each seed at the band that the logic's search picks on its own part, from free runs of bias, filter, regulator, ring, splitter and dividers
mismatch_vctrl_high      Higher of the highest seed's 6.4 GHz control voltage and its mean + k*sigma, each seed at the band that the logic's search picks on its own part
mismatch_phase_offset    Static phase offset in lock as a share of half the seed's phase_bad window (the model's window), the higher of the worst seed and mean + k*sigma of its size
mismatch_phase_bad       Reference cycles of the last 32 of forty in which phase_bad is above vdd/2 at the reference's rising edge, where the logic samples it, for the two seeds that end their ten spur cycles farthest from the reference, on the deck with the behavioural oscillator and dividers
phase_bad_level          Highest level of phase_bad over the last 32 reference cycles of the whole settling, when the loop is locked
out_low_fast_hot         Lowest output frequency over bands and the control window, fast devices at 105 C and 0.665 V (temp 105, vdd 0.665)
flow_utilization         Standard-cell utilization of the logic's floorplan (set to 30%)
=======================  =============================================================================================================================================================================================================================================================================

Jitter by source
~~~~~~~~~~~~~~~~

Integrated over 10 kHz to 100 MHz by the model, from .noise and slew estimates of each block at the
corner in the same run.

=======================================  ====  ====  ====
Source (ps rms)                          tt    ss    ff
=======================================  ====  ====  ====
ring                                     0.90  1.51  0.58
filter resistor                          1.06  1.30  0.88
charge pump                              0.29  0.37  0.24
regulator                                0.86  1.16  0.68
divider chain, PFD and reference buffer  0.17  0.23  0.13
reference                                0.09  0.08  0.10
total, root sum of squares               1.67  2.35  1.29
=======================================  ====  ====  ====

Power by block
~~~~~~~~~~~~~~

Schematic figures of the vco and loop benches at tt in the same run, and the flow's power report
of the routed layout of the RTL at OpenSTA's default switching activity.

======================================================================================  =====  ==========================================
Block                                                                                   mW     Bench
======================================================================================  =====  ==========================================
regulator and ring on their own supply, at the search band and vmid                     0.79   vco
the rest of the core (bias, splitter, divider chain, PFD, pump, filter), by difference  0.97   loop less vco
analog core in lock                                                                     1.76   loop, settled cycles of the whole settling
pll_ctrl at 400 MHz (the flow's power report)                                           0.537  flow
total                                                                                   2.29   ...
======================================================================================  =====  ==========================================

Open items
~~~~~~~~~~

==========================  ===============================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================
Item                        Reason
==========================  ===============================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================
crossings-startup-passives  tool: `signoff sim --at cscale=0.8` of the startup deck stops with "the deck of bench startup never uses {cscale}", because signoff looks for {cscale} in the deck's own text only. The deck's own capacitors (Cw_en, Cw_preset) are wire loads on {cwire}, and the capacitors that the passive spread moves are inside pll_bias and pll_filter, so signoff does not run the start-up of bias and filter at the two passive crossings. `python -m benches.crossings sim startup-passives-low` and `startup-passives-high` stand in by running signoff's own deck of the crossing's corner again with both scales set. From a clean tree at commit 2d92ef2 they gave vctrl less vmid of -0.95 mV (passives -20%, ss) and 0.39 mV (passives +20%, ff), against the 2 mV of the project row startup_vctrl
flow-cpu                    the flow bench took 431 CPU-seconds in the clean-clone CI run at commit 238287b (552 at commit a521e8d, 541 at commit 8ac9739, 1153 at commit 29ed4a0, 1215 at commit 4bbc28d, 1203 at commit af30477, 1484 at commit b85823c, 1591 at commit 9364c49) (about 1081 of them in detailed routing of 2404 nets in an earlier run) against the 6 that the plan gave it. Attempt 1 took pin access from global routing and placement without timing or routability drive (about 2300 CPU-seconds for 3605 cells on one thread); attempt 2 made the layout fault stop at the floorplan (about one CPU-minute instead of a second whole flow) and the flow run on four threads for its wall time; attempt 3 took pll_ctrl from 3605 cells to 2069 with no change at any port or register. The router's time grows with the net count (a 441-net design took 110 CPU-seconds), so this library's router cannot route this logic in 6 CPU-minutes
lock-time-margin            lock_time keeps less than 20% of its 2 us over the four start phases of the lock cases: 1607.5, 1680 and 1557.5 ns at tt, ss and ff in the clean-clone CI run at commit 238287b (1615, 1675 and 1525 ns at commit a521e8d), against the 1600 ns that would keep it, and 1607.5, 1770 and 1570 ns in the lock run of commit 0dd938b with four phases on the model bench's parameters of commit 729c3cc and in the CI runs at commits af30477 and 4bbc28d, against the 1600 ns that would keep it. At ss the search lands on band 9 from the start phase of -900 ps (band 10 from the other three), and band 9 runs 6% below 6.4 GHz at vmid, so the loop pulls vctrl up through the tail of its filter zero (R C1 of 124 ns at ss) for about 500 ns after close. At tt the locked flag sets the time, 136 cycles after close from -900 ps. Attempt 1, the sequencer of this design: every trim window has three settled cycles, the most common count is kept as the counts arrive (16 cycles fewer), and clean cycles are counted after 16 cycles of blanking from close, which moved close from 1292 to 1267.5 ns and the lock time at ss from the start phase of 900 ps from 1802.5 ns (CI run at commit b85823c) to 1562.5 ns. Attempt 2, in the model alone: the pump at twice or three times its current for the first 40 to 100 cycles after close lengthened the settling at ss from 517 to between 525 and 542 ns, because the tail is the filter's zero and not the pump's slew. Attempt 3, in a copy of the logic outside the project: keeping a search bit up to a count of 33 took band 10 at ss and band 9 at tt from the start phases of 900 and -300 ps, with 1595, 1592.5 and 1530 ns at tt, ss and ff (commit 729c3cc), but it moves the lock voltage at tt about 13 mV down toward the lower edge of the control window (drift_vctrl_low read 0.358 V at tt in the CI run at commit b85823c, against 0.35), so it needs the drift, loop and ripple benches at every corner before it can be taken. Best figure over the four phases: 1680 ns at ss (CI run at commit 238287b)
coremc-cpu                  the coremc bench took 1710 CPU-seconds at tt and 433 at ff in the clean-clone CI run at commit 238287b with four workers (1872 and 564 at commit a521e8d, 1561 and 565 at commit 8ac9739), 2143 over its two corners against the 20 CPU-minutes that the plan gives it and about 2000 over both. Attempt 1 searched each seed's lock by the secant method from its vmid run on the nominal slope, which left out the run at the window's end (808 to 474 CPU-seconds in the lock search). Attempt 2 (commit 44aa0b8) took the free runs from 1 to 1.5 ps and the PFD's window runs and the regulator's ring-load runs to 2 ps (1508 CPU-seconds at tt in a design run against 2010). Attempt 3 (commit 238287b) made each seed's free runs one paused run from a running state, which took tt from 1872 to 1710 and ff from 564 to 433 in CI. Its calibration (237 at tt and 259 at ff in that run) repeats the loop bench's. Best figure: 2143 CPU-seconds over both corners in CI at commit 238287b
regulator-tail              the regulator's tail is still two devices in series and in triode at vctrl 0.35 V (69 to 80 mV across the upper device against 85 to 116 mV of saturation voltage), and its input pair's offset has a sigma of 5.2 mV over 16 seeds at tt. Attempt 1 (design failures, "Regulator rebuilt for its tail and offset, not kept") met the tail, the ss pole and the offset, but its pair loaded vctrl above the regulator's bandwidth, so the model bench's loop filter fit stopped at tt and ff. Attempts 2 and 3 (design failures, "Amplifier gain too high at ff" and "Model bandwidth 5.27 MHz at ss") missed the regulator's own phase margin at ff and the bandwidth row at ss. Attempt 4 (design failures, "Regulator rebuilt a second time, ripple start not met", branch ldo-tail) keeps one switched tail in saturation at every corner and takes the offset to a sigma of 1.90 mV, and was held back only because the ripple bench's quiet run at ss started from a static state 13.6 mV of vring below lock. The ripple row is now read on the loop bench's settled whole core, which starts from its own lock, so that reason is gone; the rebuild waits for the bandwidth work over the specification's ranges, where its pole at the bottom of the control window is one of the levers
mismatch-bandwidth-wires    at the doubled wire load (make wires on the clean clone of commit a521e8d, doc/wire_study.rst) the project row mismatch_bandwidth_low reads 11.23 MHz at tt against its 12 MHz, where it keeps 0.05 MHz at 0.15 fF (12.05 MHz in the CI run at a521e8d), the only one of 102 rows that misses at 0.3 fF. The low bound is the mean less k sigma of eight seeds' bandwidth; which seed figures moved at 0.3 fF was not read, and neither the pump nor the filter has been resized for it
coremc-deck-start           coremc's behavioural deck still starts with uic from the static parts' operating point, so its vring rose from 0.4349 to 0.4412 V over the first 5 ns at tt and its own lock search measured the oscillator during that rise; the 19 to 20 ps of the forty-cycle runs is the tail of that start, not a static offset (design failures, "Forty-cycle offset is the deck's start"). A held start of the same deck failed in its operating point, because the behavioural oscillator's and the PFD's nets are not all stated. The row mismatch_phase_bad and the forty-cycle figures are judged on that start until the deck starts from a running state as the whole settling does
bandwidth-hot-high-supply   at tt with 0.735 V and 105 C the model bench gives 11.46 MHz against the specification's 12 to 30 MHz (phase margin 66.5 deg), from `signoff sim signoff/pll.toml model div loop --corner tt --at vdd=0.735 --at temp=105` at commit 9d5cff6 with the free runs read on a settled vring (doc/crossings.rst); band 7 locks at 0.45 V where its gain is 10 GHz/V. Before the running start the kicked free runs read the gain about 10% high there (13.99 MHz at commit e8141a1). Every other row of the model, div and loop benches is met there. The bandwidth's window over the specification's ranges is the next work (pump reference, regulator pole and centring); no attempt has been made yet
wire-study-current          the 0.3 fF column of the results and doc/wire_study.rst are from `make wires` on the clean clone of commit a521e8d, before the calibration's free runs and the whole settling started from a running state and before the ripple row moved to the loop bench, so they show how each margin moved at that commit, not at this one; `make wires` has not been run again since
==========================  ===============================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================

.. end of the generated tables

Mismatch of the analog core
---------------------------

The coremc bench puts the specification's threshold mismatch (12 mV sigma for one fin, scaled by one over
the square root of the fin count) on every device of the bias, pump, PFD, filter, regulator, ring and
splitter, for eight fixed seeds at tt, and on the pump and PFD at ff. Each seed's band, tuning, pump,
regulator and PFD are measured on its own part, and the model gives its loop figures. k = 4.815 is the
one-sided normal tolerance factor for eight samples that bounds 99.865% of parts with 90% confidence. The
figures are from the schematic and the model in the coremc design run at tt on commit 2c16faa, with the
bias and pump sized for matching.

=============================  ============  ============  ============  ============  ================
Figure at tt                   Worst seed    Mean          Sigma         Mean ± k·σ    Limit
=============================  ============  ============  ============  ============  ================
Bandwidth                      16.13 MHz     18.02 MHz     1.21 MHz      12.21 MHz     12 to 30 MHz
                               20.09 MHz                                 23.83 MHz
Phase margin                   64.48°        65.57°        0.53°         63.00°        ≥ 55°
Lock control voltage           0.420 V       0.433 V       6.6 mV        0.401 V       0.35 to 0.50 V
                               0.441 V                                   0.465 V
Static phase offset, share     21.8%         15.5%         4.7%          38.0%         ≤ 100% of half
of half the phase_bad window                                                           the window
=============================  ============  ============  ============  ============  ================

The forty-cycle runs of the two seeds farthest from the reference after ten cycles set phase_bad in none of
their last 32 reference cycles, and the worst seed's reference spur is −57.93 dBc. Seven seeds take band 8
and one band 9, whose higher gain gives the highest bandwidth.

The lock control voltage's k·σ shift is 31.9 mV. The drift bench's lowest lock voltage at tt (0.3837 V in
its design run on the same commit) clears the control window by 33.7 mV, so the two are about equal. vmid is
now a resistor ratio of vdd, with no mismatch term, and the shift comes from the regulator's offset (its
resize is open, pending row regulator-tail) and the ring's band at vmid. Of the rows, the lower bandwidth
bound has the least margin (0.21 MHz), set by the spread of the pump current (24.1 to 27.1 µA up) and
the one seed on band 9.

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

