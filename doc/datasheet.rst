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
code, and sets the centre of the longest run of codes whose count lies within one of the most common
plausible count. A binary search of the band on 32-cycle counts follows, with one more count at the final
band for the range check. The loop is then closed (preset off, pump on), and ``locked`` is set after 64
reference cycles with phase_bad clear. A calibration that finds no working trim code, or an end band whose
count is still out of reach, sets ``cal_fail`` and leaves the loop open. The whole sequence takes 1760 ns
in the model at every corner, against the specification's 2 µs.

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
.. end of the generated tables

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
missed one.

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

