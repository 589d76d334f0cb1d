Design failures
===============

Each entry gives the failure as it was seen in simulation, its cause and the fix. Figures are from the block
testbenches at the typical corner unless a corner is named.

Ring oscillator
---------------

Kvco too high
   A bare three-inverter ring on vring measured 26 to 29 GHz/V, against 12 to 20 GHz/V. The inverters work
   close to threshold, so their delay follows vring steeply. Each stage now drives its node through
   175 ohm, so part of the delay does not follow vring, and band 8 gives 16.1 GHz/V at 0.42 V.

Slow symmetric start
   From an all-zero state the ring took 2 to 4 ns to start. Benches that measure frequency kick one inner
   node with an initial condition, and start-up from a supply ramp is checked on its own.

Band 0 above 5.2 GHz when fast and hot
   At the crossing of ff devices with 105 C and 0.665 V (passives at -20%) band 0 ran at 5.447 GHz at vctrl
   0.35 V, so the output range missed its low end. This close to threshold the ring runs faster hot at the low
   supply than cold at the high one (4.32 GHz at the ff corner), and the band capacitors of 8 to 64 fF could
   not slow it enough. They are now 10, 20,
   40 and 80 fF, which gives 4.955 GHz at that crossing and leaves band 15, which has no capacitor in, as it
   was.

Ring flicker lumped so that it cancels
   The ring's flicker was taken as one source a node, the 1/f noise of a stage's nmos and pmos together,
   weighted by the impulse sensitivity at each phase. The sensitivity changes sign between the rising edge,
   which the pmos sets, and the falling edge, which the nmos sets, so its weighted mean nearly cancelled
   (Γdc 0.039 at tt), although the two devices are independent and each acts on its own edge. ring_flicker
   came out at 1.06e6 rad²·Hz at tt, a 1/f³ corner of 129 Hz. ngspice's .noise with a summary argument
   gives every device's own spectrum and its 1/f generator, also for the OSDI BSIM-CMG, so the 12 bias points
   now give each device's flicker at each phase. Each device is weighted by its own sensitivity, and the
   squares of the weighted means are summed. ring_flicker is now 7.46e7, 1.22e8 and 4.59e7 rad²·Hz at tt,
   ss and ff (1/f³ corners of 7.8, 5.4 and 10.1 kHz), 71, 2300 and 15 times the lumped figure. Stage one's
   pmos gives 59%, 51% and 68% of it and its nmos the rest. The free-running ring's L(10 kHz) moves from
   −43.8 to −40.7 dBc/Hz at tt. The loop suppresses the ring this close in, so the output's phase noise at
   10 and 100 kHz moves by less than 0.1 dB. These are schematic figures of the ring functions alone at each
   corner's lock point in the CI run at commit 753ec32 (band 8 at vring 0.44052 V, band 10 at 0.428095 V and
   band 4 at 0.444576 V), with the code of commit 8e8bab0. The flicker rests on BSIM-CMG's default noise
   parameters, because the kit's model cards carry none.

Node noise taken at its low-frequency level
   The node's white level was fitted from 10 kHz to 100 MHz and used for every harmonic of the oscillation
   that the sensitivity samples. The band switches' channel noise reaches ring2 through the band capacitors
   and rises with frequency, so over the cycle the node's density at tt is 1.14 times its white level at
   f0 and 1.48 to 2.50 times at 2 to 5 f0. The noise sweep now reaches 100 GHz, each device's density is
   read at f0 to 8 f0, and each harmonic adds its excess over the white level, weighted by the power of
   that Fourier component of the device's effective sensitivity. ring_white rises by 17%, 24% and 12% at
   tt, ss and ff, and the free-running ring's L(1 MHz) at tt from −83.9 to −83.2 dBc/Hz (same runs).
   The model bench at commit 8e8bab0 gives the ring 0.97 and 1.56 ps of jitter at tt and ss, against
   0.90 and 1.40 ps in the CI run at commit 753ec32.

Band gates' supply inside the loop's reach
   The model bench's supply sweep (5 mVpp on the board's side of the package, 1 to 100 MHz) gave 5.75 ps
   peak to peak at 2.8 MHz at tt and 14.1 ps at 2.0 MHz at ss, against 3 ps, by the supply functions run on
   the cells of the clean-clone CI run at commit 753ec32 in a script outside the project. The band
   switches' gates follow vdd below the 4 MHz corner of Rband and Cband, their supply moves the
   frequency by -0.84 GHz/V at tt and -2.09 GHz/V at ss, and at 2 to 5 MHz the loop leaves most of that
   disturbance in the output. A Cband of 40 pF (200 kHz) gave 1.72 ps at ss on the same functions scaled
   by hand, but its 0.8 to 1.15 us time constant reaches into the band search, which starts 0.77 to
   1.27 us after enable. It was not run on any bench and is not taken, so the row stays open (pending row
   ripple_sweep_jitter).

Regulator
---------

Phase margin 33 degrees
   With a 50 uA amplifier tail, a 300-fin pass device and 50 pF on vring, the pole at the pass gate sat near
   the crossover. The tail is now about 190 uA and the output capacitor 150 pF.

No headroom at ss
   At 0.665 V, 105 C, vctrl 0.50 V and 3 mA the output stopped at 0.418 V, because the amplifier output cannot
   fall below about vctrl less the input threshold. The pass device was widened to 800 fins.

Offset at light load
   vring stood 6.2 mV above vctrl at 0.35 V because the mirror node did not match the pass gate voltage.
   The mirror loads went from 20 to 30 fins.

Regulator rebuilt for its tail and offset, not kept
   The tail is two 20 nm devices in series, 72 fins on nbias over 32 fins on en_ldo, under a 24-fin pair.
   At vctrl 0.35 V the upper device has 69 to 80 mV across it against a saturation voltage of 85 to
   116 mV, so the tail carries 141 to 207 uA where its 36 units of nbias would give about 360 uA, and its
   current, with the amplifier's gain, follows vctrl. Over 16 mismatch seeds at tt vring less vctrl at
   0.42 V has a sigma of 5.16 mV (-4.32 to 13.82 mV). A rebuild (branch match-ldo, commit e90d1cb) put one
   168-fin tail under a gate switched between nbias and vss, as in pll_filter, with a 384-fin pair in weak
   inversion, 448-fin loads at 30 nm, a 1400-fin pass device and 180 pF on vring. It kept the tail 43 to
   47 mV into saturation at vctrl 0.35 V at every corner, raised the pole at ss from 145 to 232 MHz, gave
   the regulator's own loop 69.7, 84.2 and 56.3 degrees at tt, ss and ff, and took the offset's sigma to
   1.27 mV, for 0.42 mW more at tt. It was not kept, for two failures. Above the regulator's bandwidth the
   pass gate moves against vctrl, so the pair's gate-drain capacitance loads vctrl with a conductance of
   about 0.7 mS at tt and 1.0 mS at ff near 1 GHz, and the model bench's loop filter fit (within 5% of R,
   C1 and C2 up to 10 GHz) was 11.6% off at tt and did not settle at ff. With 96, 112, 128 and 192 fins
   the misfit at ff was 4.2, 5.2, 6.1 and 10.0%, so a pair of this topology holds the fit only up to about
   100 fins, an offset sigma near 2 mV, and a 96-fin pair at 480 uA left the tail only 9 mV into
   saturation at ss. The ripple bench's quiet run at ss also started with vring 8.7 mV below vctrl and
   lost lock (phase error 314.5 ps), a cause that was not read. The model bench at ss passed every row
   (bandwidth 14.25 MHz, phase margin 66.0 degrees, jitter 2.18 ps). A regulator that meets the offset
   needs an input stage whose gate-drain capacitance does not see the pass gate's swing, for example a
   cascoded or folded pair, and the tail in saturation.

Amplifier gain too high at ff
   The first sizing of a second rebuild had one 36-fin tail on a switched gate, a 160-fin pair in weak
   inversion and 150-fin loads at 60 nm. It gave a pole of 384 MHz at ss, but at ff the regulator's own
   loop crossed at 748 MHz with 29.4 degrees of phase margin and 5.8 dB of peaking, and the loop filter fit
   was 13.9% off. The pair's gm/Id near 28 and the longer loads raised the amplifier's gain, so the
   crossing moved past the pass gate's pole, and the peaking swung the pass gate against vctrl through
   the pair's gate-drain capacitance. The gain is now limited at the gate node.

Resistor as gain limit
   A resistor from the gate to the mirror node set the gain, but the pair's transconductance falls about
   2.4 times from ff to ss with its current and temperature, and the resistor does not follow it. At
   10 kohm the pole at ss fell to 117 MHz, and at 16 kohm the fit at ff was 4.6% off. With a 144-fin pair
   and 150 nm loads, 15 kohm gave 158 MHz at ss and, at ff, 872 MHz, 61.7 degrees and a fit 4.3% off. A
   28-fin diode of the load device on the gate now sets the gain, and its transconductance follows the
   pair's. At the same pole at ss it gave 772 MHz, 64.1 degrees and 3.7% at ff.

Model bandwidth 5.27 MHz at ss
   With a symmetric pair, vring stood 0.65, -0.89 and 0.98 mV from vctrl at 0.425 V at tt, ss and ff,
   against 3.86, 5.02 and 3.01 mV for the former regulator. At ss band 10's run at vmid then fell just
   below 6.4 GHz, and the lock search put its next run 1.3 mV above it. The model took its tuning gain
   from that segment, which joins a run without the divider load to one with it, and read 5.6 GHz/V
   against 13 to 17 GHz/V over the band, so the bandwidth row missed. At tt the band search moved from
   band 8 to band 9. Nin_fb now has 128 fins against 144 on Nin_ref, which puts vring about 4 mV above
   vctrl at 0.42 V as before, and the model bench picks bands 8, 10 and 5 again.

Regulator rebuilt a second time, ripple start not met
   The second rebuild (branch ldo-tail) has one 36-fin 20 nm tail whose gate is switched between nbias
   and vss, as in pll_filter, a pair of 128 and 144 fins of 20 nm slvt at about 0.6 uA a fin, loads of
   300 and 328 fins at 150 nm, and the 28-fin diode on the gate. The pass device and the 150 pF are
   unchanged. The weak-inversion pair lifts the tail node enough to keep the tail in saturation at
   vctrl 0.35 V, with the saturation voltage taken as 2 Id/gm of a replica of the tail at its operating
   voltages. Over seeds 1 to 16 at tt, with the project's threshold draw on every device of pll_ldo,
   vring less vctrl at 0.42 V has a sigma of 1.90 mV and runs from 1.96 to 8.45 mV (mean 4.67 mV). A
   one-sigma shift on each device alone gives 1.54 mV in quadrature, 1.40 mV of it from the pair. The
   amplifier and tail grow from 4.4 to 104.8 fin-micrometres of fins times length, nearly all in the
   loads. The model bench met every row at tt, ss and ff.

   ==========================================  =========  =========  =========
   Figure                                      tt         ss         ff
   ==========================================  =========  =========  =========
   tail node at vctrl 0.35 V (V)               0.177      0.200      0.158
   tail above 2 Id/gm at vctrl 0.35 V (mV)     33.7       33.7       32.3
   tail current, vctrl 0.35 and 0.50 V (uA)    165, 179   140, 150   202, 221
   regulator current at vctrl 0.42 V (uA)      172.5      145.6      212.7
   former regulator at vctrl 0.42 V (uA)       189.0      157.8      229.7
   regulator pole (MHz)                        361.1      157.2      764.8
   regulator's own phase margin (deg)          75.4       84.6       64.4
   filter fit, largest error (%)               2.10       2.06       3.57
   loop bandwidth (MHz)                        14.27      15.60      21.49
   loop phase margin (deg)                     66.6       64.4       64.6
   integrated jitter (ps rms)                  1.66       2.37       1.39
   ==========================================  =========  =========  =========

   Tail, current and fit figures come from the bench functions at the former regulator's lock voltage,
   the rest from the model bench. The ripple bench's quiet run at ss lost lock (phase error up to
   326.7 ps over the window). It starts from the static operating point of the loop bench, which loads
   the regulator with 130 ohm (about 3.2 mA against the ring's 1.1 mA), so vring starts 13.6 mV below
   its value on the ring's load, against 9.6 mV for the former regulator, whose gain is higher. The ring
   runs at 6.35 GHz for the first nanosecond, div_clk then gives a short cycle (edges at 2.03 and
   3.27 ns), and the pump pulls vctrl down by 24 mV. How the divider slips was not traced. A 20-fin diode
   with 180 pF on vring cut the start error only to 11.3 mV and took the fit at ff to 4.6%, so it was not
   run on the ripple bench. The rebuild was held back then.

Second rebuild taken with the whole settling
   The ripple row is now read on the loop bench's settled whole core, which starts from its own lock,
   so the quiet run's static start is gone. The second rebuild was run unchanged, except for comments, on
   the model, loop, drift, vco and div benches at tt, ss and ff at commit e4a5601. Every row was met, and
   ripple_jitter_pp_ps went from 0.625, 0.710 and 0.437 ps to 0.521, 0.560 and 0.386 ps. At vctrl 0.35 V
   the tail node stands 34.1, 34.9 and 32.2 mV above 2 Id/gm of the tail at tt, ss and ff. The pole at ss
   and vctrl 0.36 V rose from 98.5 to 141.9 MHz, and the drift bench's cold codes at 105 C read 61.0
   degrees against 58.5. The pole falls at the top of the window, to 89.0 MHz at ss and 0.50 V against
   147.4 MHz, because the raised tail node leaves Nin_ref at its saturation voltage there and the diode on
   the gate node takes more current. No lock point reaches 0.50 V at ss (drift_vctrl_high 0.467 V there
   comes from -40 C, where the pole is 262.7 MHz). The rebuild is merged.

Splitter
--------

Pass node at half swing
   The pass-gate node swung only 0.22 to 0.48 V because gate and source were exchanged on the pass-gate
   devices. The terminal order was corrected.

Delay of 35 to 48 ps
   lvt devices with 24-fin drivers were too weak for about 31 fF of load, and the first stage barely switched
   on its small input swing. Every device is now slvt, with larger drivers and first stage.

Coupling corner at 1.8 GHz
   The first stage's gain of about 13 multiplies the coupling capacitance seen through its feedback
   resistor, so 200 kohm gave a 1.8 GHz high-pass corner. The resistor is now 1 Mohm (0.52 GHz).

Initial condition did not skip settling
   Setting only the first stage's input left the charge on its gate-drain capacitance wrong. The closed-loop
   bench sets tap near its running mean and lets the operating point settle both sides of the stage.

Bias and loop filter
--------------------

Preset source resistance 730 ohm
   The first preset buffer had too little input gm, and its mirror node sat 44 mV off the output. The tail
   went to 40 units, the input pair to 80 fins at twice minimum length, and the load to 84 fins.

Leakage into the filter with preset low
   18.5 nA leaked into vc1 at ss because the idle buffer output floated to vdd and left the transmission
   gate's PMOS with no reverse drive. The idle output is parked at vmid, and leakage is now at most 0.11 nA.

Slow bias start at ss
   vmid took 90 ns to settle to 1 mV with 0.5 pF of decoupling, slewed by 10 uA. The decoupling is now
   0.25 pF on nbias and pbias and 0.1 pF on vmid.

Bandwidth 11.58 MHz at fast devices, 105 C and 0.735 V
   The model bench read 11.58 MHz and 62.4 degrees at ff with 105 C and the corner's 0.735 V (``signoff sim
   signoff/pll.toml model --corner ff --at temp=105`` at commit 6c3be04), a condition that no corner or row
   ran. vmid was 0.6128 of vdd, so the band search ran the ring at 0.455 V and took band 2, whose lock at
   0.454 V lies where the fast, hot ring's curve has flattened (8.09 GHz/V). At 0.665 V the same devices
   locked on band 4 at 0.400 V with 11.7 GHz/V. The regulator holds vring, so the ring's frequency at a
   given vctrl barely moves with vdd: the vco bench's free runs of band 2 at vctrl 0.425 V held vring at
   0.4299 and 0.4288 V and ran 6.16 and 6.19 GHz at 0.735 and 0.665 V (``signoff sim signoff/pll.toml vco
   --corner ff --at temp=105`` at commit 6c3be04). The supply reached the gain only through vmid. The pump's iptat share lifts its current at 105 C alike at
   both supplies.

   Two pump references that follow the ring were tried first on the model's functions, in a script outside
   the project, with the pump's code 1 current from operating points of the changed pump and the model
   bench's parameters at 16 conditions (corners, crossings, tt at 105 C with either supply, tt at -40 C and
   both drift directions): a resistor from vdd into the pump's reference diode in place of the pbias feed,
   and an NMOS with its gate on vmid mirrored into that diode beside iptat. Against 2.27 to 1 as built, the
   highest bandwidth over those conditions stayed 2.16 times the lowest or more with the resistor, whose
   current falls with temperature as the diode's drop rises, and 2.05 times with the NMOS, because the two
   ends, fast devices hot at 0.735 V and slow devices cold at 0.665 V, differ in gain by 3 to 1 at their
   lock points and the pump followed only part of it. Neither was built.

   vmid now comes from a divider of 12.69 and 9.74 kOhm onto a 64-fin diode. It falls about 0.2 mV/K
   (0.432 to 0.403 V at ss and 0.457 to 0.429 V at ff from -40 to 105 C), and vdd moves it by 0.47 of its
   change (0.396 and 0.429 V at ff and 105 C with 0.665 and 0.735 V), so a strong ring is searched and
   locked lower on its curve (model bench's vmid_v in the CI run at commit b967fa4, schematic). At tt and 25 C vmid stays at 0.429 V. The clean-clone CI run at
   commit b967fa4 read 13.47 MHz and 63.7 degrees at the new crossing, on band 3 at 0.427 V with
   9.64 GHz/V. Over the corners, the three crossing rows and both drift directions its bandwidth runs from
   13.45 MHz (ff, codes of -40 C at 105 C) to 23.35 MHz (ss), with every phase margin at 59.2 degrees or
   more, against 11.58 to 26.34 MHz and 56.6 degrees before, and tt at 105 C and 0.735 V reads 16.24 MHz
   (``signoff sim`` at commit b967fa4, 13.21 MHz before). The band search now takes the same band at both
   ends of the temperature range at every corner, and the drift bench's lock voltages lie between 0.394 and
   0.457 V (0.364 to 0.477 V before). The pump's blend and scale were left as they were, so the spread sits
   about 7% below the window's centre.

   Of the open items, lock_time at ss rose from 1655 to 1715 ns and the ripple model's shortfall at ss from
   59.8 to 62.9%, while ref_spur at ss improved from -54.1 to -57.0 dBc and the worst ripple jitter at ss
   from 12.85 to 9.63 ps (2.15 ps at ff, within its limit, against 1.72). At fast devices with passives +20%
   the bandwidth reads 11.25 MHz at -40 C and 0.735 V as before, and 7.67 MHz at 105 C and 0.665 V (7.68
   before) and 7.12 MHz at 105 C and 0.735 V, both on band 11 at 5.8 and 5.2 GHz/V (``signoff sim`` at
   commit b967fa4, pending row bandwidth-passives-high).

Divider back end
----------------

CML-to-CMOS stopped at high common mode
   At 0.65 V common mode the first cut stopped toggling. Its minimum-length tail current moved from 23 to
   78 uA with the common mode, and 2-fin loads pushed the input pair into triode. The tail is now at twice
   minimum length with 4-fin loads, and a wider PMOS in the first inverter centres the duty.

First divider
-------------

Stuck in the all-equal state
   The perfectly symmetric four-latch loop never left its all-equal state in simulation. An extra 0.2 fF on
   one output (mid4b) turns the common-mode clock kicks into a differential start. A 100 kohm pull-down
   tried first made the held outputs droop and broke division.

Common-mode lock-up
   One pair of latches sat at vdd and the other near 0.2 V, because 2-fin loads or a high vb_p could not
   carry the tail current. The loads are now 3 fins and vb_n sits near 0.33 V.

Loads not off in hold mode
   1 fF coupling capacitors, followed by a capacitive divider, left too little clock swing on the load gates.
   The coupling is now 2 fF with no divider.

Trim code 8 dead at ss
   The working vb_p window moves up at ss, and the first DAC put code 8 outside it. The load DAC's base
   current was cut from 40 to 30 uA, which put code 8 near the low end of the window at tt and inside it
   at ss.

Dead state under the splitter's clocks
   Clocked by the splitter inside the loop, the divider settled with i and ib near 0.63 V and latches 2
   and 4 near 0.43 V, with no division. In hold mode the input pair shares the output charge with the tail
   node, and with a high common-mode input it pulls both outputs to the tail node, so the next latch sees
   too little common mode to regain its difference. Clean clocks from kit inverters had hidden this. A
   2 fF hold capacitor on each latch output slows the charge loss, and the divider now divides at 5.2, 6.4
   and 6.8 GHz from the splitter from either common-mode split, with trim_p codes 1 to 15 working at
   6.4 GHz (code 8 at the centre). Wider loads, a wider pair, smaller coupling capacitors, rvt devices,
   twice minimum length and vb_n at 0.25 or 0.40 V were tried first and did not help.

Divider bench
-------------

Start-up past the run at ss
   The bias's long mirrors take about 25 ns to start at ss, so at commit 2c16faa div4 did not divide for
   good within the start-up run's 160 input cycles, although the row allows 1200. The run now holds 480
   input cycles, and div4 divided for good after 147 at ss.

Time step too small at a low input frequency
   The first run of the f_min search, at 3 GHz with 50 steps a cycle (6.7 ps), stopped at 2.9 ns with
   "timestep too small" on node iref. In the waves, div4 undershot below ground and the first TSPC stage's
   nodes moved 0.35 V within one step, because the back end's edges take about 5 ps. Steps are now never
   longer than 3 ps, and the same run reaches its end.

Both ends of the search divided
   With the bisection bracketed at 3.5 and 11 GHz at ss, and at 2.5 and 16 GHz at tt and ff, the far end
   divided at the chosen code in every case, so no edge was found. A run at tt divided at 1.5 GHz and failed
   at 24 GHz, where div_clk counted 36 instead of 60. The upper end is now 24 GHz. The lower end stays at
   2.5 GHz because each run below it takes about a minute of CPU at the 3 ps step, so f_min is reported as
   that end, which lies on the safe side of the specification's 4.5 GHz.

Time step too small on iref at longer steps
   A chain run at tt with the repeated PWL tap source stopped at 0.31 ns with "timestep too small" on node
   iref at 6 ps. With the tap as a B source of time, which sets no breakpoints, the same run reached its end
   at 6 ps, but the 2.5 GHz edge run stopped on iref at 8 ps at tt and at 5 ps under the ff models, at the
   first CML edge (0.64 ns), where div4 fell from 0.74 V to -0.05 V within two steps and the supply current
   alternated from step to step. The div bench's chains now take at most 4 ps, and the 2.5 GHz run reaches
   its end at tt, ss and ff.

Transient operating point singular at 0.735 V and 105 C
   At tt with vdd 0.735 V and 105 C, inside the specification's ranges, the model, loop and div benches
   stopped at their first divider chain deck (chain_00): its transient operating point found a singular
   matrix at a latch's load and the divider's middle node ("timestep too small, trouble with node iref"),
   with or without the deck's initial conditions and with gmin or source stepping. A loop of four
   transparent dynamic CML latches has no well-posed operating point, so the start was fragile. Every deck
   that holds the divider now starts with uic from a stated state: an .op of its static parts, the
   sources' nets at their levels and the divider in one of its four states (bench notes, Start of the
   divider decks). The same deck then runs through.

Kick of the uic start
   The first uic start moved div_high from 22.90 to 15.17 GHz at tt and from 24 to 17.95 GHz at ff, the
   divider delay by up to 2.3 ps and the vco bench's duty by up to 7.5 points. The internal nodes of the
   BSIM-CMG devices start at 0 V, and the first steps kicked the splitter's input by 70 mV and iref by
   0.1 V, which took more than 7 ns to return. The stored voltages are now moved against the kick of
   short uic runs of the static parts, and the chain runs are judged two div_clk periods after the start,
   after which every div figure matched the operating-point start at tt, ss and ff.

Divider study
-------------

Tied-load runs stopped at ff
   In ``make divider-study`` at commit b811b2e the first run of the divider with its loads tied to vb_p at
   ff (1.5 GHz, trim_p 8) stopped at 4.0 ns with "timestep too small" on iref at the 4 ps step, as the div
   bench's chains once did at longer steps. The study at ff ended there, so its tied-load ranges are
   missing. Its held-tap runs and the modulated range (1.375 GHz to 30 GHz or above) finished. Shorter
   steps for that run were not tried.

Loads tied at the strongest code
   With the load gates tied to vb_p at trim_p 15 the divider divided nowhere from 0.5 to 30 GHz at tt and
   ss in the same run, not only at trim_p 8. How far the latches' own oscillation at that code (10 to
   14 GHz at the CML output, irregular) would pull in with a stronger clock was not read.

Control logic
-------------

Stopped ring passed the band search at ss
   With the tap held the divider oscillates on its own, and at ss div_clk ran at 0.389 to 0.509 GHz over
   trim_p 0 to 3. The trim then reads plausible counts (9 to 14) at trim_p 0 to 4, takes trim_p 1, and the
   band search reads 34 at every band, which ends on band 0 inside its limits, so with phase_bad clear the
   loop would close and lock. The search now fails when its first two trials, four bands apart, count
   within one of each other, where a running ring reads about three counts a band apart.

Divider mismatch bench
----------------------

Upper edge lost to the end of the run
   In the first divmc run at tt, seed 1 failed at 15.29 GHz, so its f_max read 10.94 GHz against 19.65 GHz
   for the other seeds. Its waves divided by 4 and by 16 throughout, but the first CML periods ran 1-2% long
   while the divider settled, and that drift moved one CML edge just before the judged window. The run ended
   exactly 13 CML periods after settling, so the window held 12 of the 13 edges that the check asks for, with
   no margin. Every chain run now holds one CML period more (64 input cycles rather than 60 at three div_clk
   periods), and seed 1 divides at 19.65 GHz.

Phase detector and charge pump
------------------------------

Reset pulse of 130 ps
   The kit flip-flop takes about 75 ps from RESETN to QN. The delayed reset now also masks up and dn through
   NAND gates, so the overlap (29 ps at tt, 42 ps at ss) is set by a NAND and two inverters.

Weak output pulses
   NOR2xp33 output gates gave pulses that reached only 0.36 V. They were replaced by NAND2x1 and INVx2.

phase_bad stuck high
   The HB delay chain swallowed the 30 ps busy pulse. The window is now clocked from the earlier of ref and
   div.

Pump current drift and mismatch
   Bare minimum-length sources drifted 12% (PMOS) and 5% (NMOS) over the control window, and unequal switch
   drops between replica and main path left 2 to 4% mismatch. A replica loop now sets the up sources, the
   switches were enlarged, and the replica runs at the main path's current density at code 1. A 22-fin
   reference corrects the 10% excess current from the steps' output conductance.

Slow transients with kit cells
   With the default abstol the kit cells' parasitic nodes took about 30 Newton iterations a step. Every
   simulation of the project now sets abstol to 1e-10.

Lighter PFD not found
   The PFD holds 174 of the core's 379 transistors and nearly all of its parasitic resistors, because each
   of its 18 kit cells carries the kit's parasitic network. A version with only the two kit flip-flops and
   own gates (108 transistors) took as long to simulate, with more Newton iterations, and its phase_bad
   window either tripped at 5 to 10 ps at tt or closed before the reset cleared at ss. The window has to
   open after the reset and close before the slow kit flip-flop clears, and a capacitor delay moves faster
   with the corner than that reset path. The 18-cell PFD was kept.

Pump and bias sized for matching not found
   With 12 mV of threshold sigma for one fin on every device of pll_bias and pll_cp, 16 seeds of the pump
   block bench at tt give 21.7% sigma on the code 1 up current, 23.0% on dn, 12.4% on up less dn and 40 mV
   on vmid. A resize with 4000 to 13200 fins on every mirror device at 100 nm brought these to 1.6%, 1.4%,
   1.1% and 3.5 mV, but was not kept, because it failed elsewhere. At those fin counts the mirrors run deep
   in weak inversion, and their diodes sit at 60 to 160 mV, where the current still climbs with the drain
   voltage. Plain mirrors gave 1.4 to 2.1 times the present currents, the most when hot. Cascodes of 400 nm
   that hold each output's drain at its diode's brought the codes within 1.1% of the present currents at ff
   and 2.8% at tt, but left them 4.3 to 6.2% high at ss, where the bottom devices sit near 2 kT/q.

   The wider up sources raise vbp close to vdd, so the 1-fin nmos pass gates of the code steps kept too
   little gate drive, and their channel noise into the steps' gates raised the pump's output noise to 24
   times its former white level. The steps were switched in their drains instead. With the cascoded
   replica the replica node has a high resistance, and the replica loop then peaked the pump's noise near
   100 MHz to 1.8 times its white level, which the pump bench's white and flicker fit rejects. Single
   operating points of the pump bench also failed to converge (timestep too small in the transient start)
   at one code in several of the runs. A matched pump needs the replica loop compensated for that node
   and bottom devices that stay above about 4 kT/q of drain voltage when hot. All figures are from the
   schematic (the pump block bench and an operating point of pll_bias, on commit 265ee7f with the resized
   netlists, which were not committed). The start-up, model and loop benches were not run on the resize.

Pump and bias sized for matching, second resize not taken
   A second resize (branch match-bias2, commit 4808973) put the mirrors at 1 um (250 nm for the up
   sources) in weak inversion with 1000 to 4700 fins, a 10 uA input diode apart from nbias, nbias from a
   4-fin, 20 nm diode at 20 uA, the up steps switched at their drains, a replica of two steps damped by
   1.5 kOhm in series with 2 pF, and vmid from the mirror into 15.4 kOhm with 46.4 kOhm from vdd. Over 16
   seeds at tt it gave sigma 2.26% on the code 1 up current, 2.36% on dn, 2.08% on up less dn and
   2.16 mV on vmid, with every code within 3% of the present currents at tt, ss and ff and the pump's
   noise fit passing at every corner. It is not taken yet, for three open failures. vmid in the core sits
   2.1 mV lower at tt, so band 8 counts 30 at vmid, the search takes band 9 and the model's bandwidth at tt
   moves from 14.59 to 19.21 MHz. At ss the bandwidth fell from 16.14 to 13.77 MHz, for a cause not traced.
   A 1% change of the vmid resistors made one operating point of the pump's testbench fail with every node
   at NaN. The drift, loop, ripple and coremc benches were not run on it.

Pump and bias sized for matching, third resize
   The mirrors that set the pump current now run in strong or moderate inversion at long length, because
   the specification's threshold offset does not fall with length and sigma(I)/I is (gm/Id)(12 mV/sqrt(nfin)).
   The reference diode sits on the iref pin (40 fins, 4 um, gm/Id near 7), pbias is a 200-fin, 1 um diode
   at 20 uA, and the pump's reference, dn units and up mirror are 4 um devices at gm/Id near 7, with 1 um,
   240-fin up units near gm/Id 14 for headroom at ss. The replica loop and its amplifier are gone: at these
   lengths the currents move little over the control window, so the up sources are a plain mirror of two dn
   units. vmid is 0.6128 of vdd from two resistors. Over 16 seeds of the pump testbench at tt with mismatch
   on pll_bias and pll_cp, sigma of the code 1 current is 3.6% (up) and 3.8% (dn) and sigma of up less dn
   2.3%, against 21.5%, 23% and 13.7% before, of which pll_bias gives 1.6%. The code 1 current was raised
   from 21.6 to 25.2 uA at tt, which centres the bandwidth for the spread that mismatch leaves. The two
   blocks hold about 4050 fin-micrometres of gate against 10 before. Up runs 8% below dn at ss at the top
   of the control window (19.7 against 21.4 uA), where the up units have 0.15 V.

Series enable switch starved the reference diode
   At ss the first version kept an 8-fin, 20 nm enable switch between the iref pin and the long diode. With
   the diode at 0.42 V the switch had too little gate drive for 8.3 uA, and the pin stood at 1.16 V. One
   seed's operating point failed at node iref. The diode now sits on the pin, and a 2-fin device pulls it to
   vss while the bias is disabled.

Pump noise rolled off inside the noise band
   The long mirrors' gates put a pole near 20 to 40 MHz into the pump's output noise, which then falls by
   a factor of 2 to 3 between 10 and 100 MHz, and the white and flicker fit over 10 kHz to 100 MHz failed
   (77% off at the worst point). A capacitor on the up diode only moved the pole to 15 MHz. The pump's
   level is now fitted from 10 kHz to 3 MHz, and the fit must bound the density from above up to 100 MHz,
   which overstates the pump's noise above the loop's bandwidth. The pump gives 0.28 ps of the 1.64 ps at tt
   (model bench, commit 452db6f).

vmid raised by the idle preset buffer
   With the preset off, about 0.65 uA more leaves vmid through R2 than enters through R1 at the static
   point at ss (the static deck's node voltages), so the filter's idle preset buffer feeds vmid, and a
   21 kohm divider stood 17 mV high. Which of the buffer's devices carries it was not read. The divider is now 22.4 kohm in all (31 uA), which leaves
   about 4 mV.

Long devices moved by a start from stored voltages
   A uic start sets the nets but not the devices' internal nodes, which start at 0 V, so every long device
   takes its internal charge from its nets in the first step. In the PFD's window run nref moved by 40 mV
   and took some 8 ns to return, and the pump's charge per cycle crossed zero 40 to 90 ps from coincidence,
   outside the tested offsets. Decoupling of 2 to 6 pF on the mirrors' gates halved the step but doubled
   the return. The charge goes with fins times length, so the NMOS mirrors moved from gm/Id 10 (110 fins)
   to gm/Id 7 (54 fins) at 4 um and the PMOS ones from 2 to 1 um, which halved it, and the window run's
   first edge now waits 8 ns. Its charge zero then reads 5.1, 5.7 and 4.9 ps at tt, ss and ff, and the
   run costs 93 CPU-seconds at tt against 36.

Phase detector in transistors
-----------------------------

The kit-cell detector was replaced by hand-written transistors (two precharged flip-flops, a NAND reset
through six inverters, masked outputs and a gate-chain window). Figures are from a block testbench with
the charge pump as load.

Output pulses of 4 ps
   The first cut, with two inverters in the reset path and 2-fin output inverters, gave up pulses of 3.8 ps
   at zero phase error that reached only 0.38 V, because the output inverter could not charge the pump's
   16-fin switch gates before the mask fell. The output inverters now have 4 fins and the reset path six
   inverters after its NAND, which gives an overlap of 32 ps at tt, 44 ps at ss and 24 ps at ff.

Charge sharing on the precharge node
   After each reset the precharge node rose to 0.18 V while ref was still high, because the ref device sat
   at vdd and the reset device between it and the node shared its source charge with the node. The two
   series devices were exchanged, so the reset device is now at vdd.

Window with capacitors did not follow the corners
   Inverters loaded by 1.2 fF capacitors gave a window of 100 ps at tt, 162 ps at ss and 60 ps at ff,
   against an end of the reset of about 55 ps at ff, so phase_bad was set at zero phase error at ff. The
   window is now a chain of inverters, eight of them at three times minimum length, which moves with the
   corner like the reset path. A lead or lag of 45 ps at tt, 60 ps at ss and 30 ps at ff now sets phase_bad,
   and one of 30, 30 and 10 ps leaves it clear.

Operating point of the block testbench at ff
   Two intermediate netlists of the block testbench at ff (detector, pump and bias) ended their operating
   point with every node at NaN, and a small change elsewhere in the detector made it converge again. The
   cause has not been found. The final netlist converges at every corner in the block testbench and at tt
   in the loop bench.

phase_bad pulses in lock
   In 90-cycle runs of the whole transistor core in lock, phase_bad pulsed to 0.62 to 0.68 of vdd for 3 to
   9 ps in every reference cycle, 90 to 170 ps after the reference edge, at tt, ss and ff. The block
   testbench showed the same pulse with the edges together or 5 and 10 ps apart. At tt busy had fallen by
   90 ps after the edges at the PFD's inputs, and window crossed mid-supply at 108 ps. The last stage of the
   true single-phase flop then evaluated while its precharged node bad_b was still at 0.71 V, so bad_qb fell
   from 0.72 V to 0.19 V at 115 ps until bad_b reached 0.05 V at 120 ps, and phase_bad rose to 0.39 V at
   120 ps. At ss bad_qb fell to 0.18 V at 160 ps, and at ff to 0.23 V at 84 ps. The testbench had loaded
   phase_bad with 1 fF, which held the pulse to 0.07 V at tt, while the whole core loads it with its wire
   only. The flop is now a static master-slave of clocked inverters with clocked feedback, which has no
   precharged node. It samples two gates after window, because its master needs busy settled through two
   gates. The testbench now leaves phase_bad unloaded, and the model bench prints phase_bad's highest level
   over five cycles of 0, ±5 and ±10 ps (pfd_bad_level_v). The window grew by 5 to 13 ps and still moves
   with the reset over the corners. A run of the same testbench with cwire at 0.3 fF, which is not kept as a
   bench, left phase_bad below 0.01 V at tt and ff for edges up to 20 ps apart.

   ======  ==============  ==============  ==============  ==============  =============  =============
   Corner  level before    level after     window before   window after    sets before    sets after
   ======  ==============  ==============  ==============  ==============  =============  =============
   tt      0.402 V         0.002 V         92.3 ps         105.8 ps        26.3, 26.7 ps  39.4, 40.1 ps
   ss      0.387 V         0.004 V         134.1 ps        140.8 ps        52.9, 40.1 ps  52.9, 53.4 ps
   ff      0.451 V         0.003 V         72.7 ps         77.8 ps         26.3, 18.4 ps  26.3, 26.7 ps
   ======  ==============  ==============  ==============  ==============  =============  =============

   The level is pfd_bad_level_v, the window pfd_window_ps, and the last two columns give the lag and the
   lead of the feedback edge that set phase_bad, each the middle of a bracket of about 13 ps. All figures
   are from the schematic. Those after the fix come from ``signoff sim signoff/pll.toml model --corner C``
   at commit 5428cf3, and the windows before it from the same command at commit 849f8ad. The levels and
   offsets before the fix come from ``blocks.phase_detector`` of commit 5428cf3 run on the PFD of commit
   849f8ad, which gave windows of 92.3, 134.1 and 73.6 ps. The overlap, bandwidth, phase margin, jitter
   and lock time came out the same before and after, and the edge jitter within 0.3 fs.

Closed loop
-----------

Static phase offset from the feedback edge
   In the first closed-loop run at tt the phase error at the PFD reached zero at 45 ns and then crept to
   -7 ps at 160 ns, heading for about -10 ps. The reference reached its flop through a kit buffer, while
   div_clk came from the TSPC stage's one-fin output inverter, so the feedback flop switched later than
   its mid-rail crossing. div_clk now passes through the same kit buffer as the reference, and the same
   run ends at 2.8 ps.

Longer time step changed the figures
   With the transistor PFD at tt, a 2 ps maximum step in the closed run cut its CPU time from 1679 s to
   898 s, but the settled error went from 3.99 to 5.22 ps and the spur from −60.3 to −58.6 dBc. Figures
   within 0.5 ps and 1 dB would have counted as unchanged. The closed run keeps steps of 1 ps.

Operating point of the whole core failed
   The symmetric divider state leaves the CML-to-CMOS output at mid-rail, and the kit cells of the PFD did
   not converge behind a kit buffer, so every stepping method ended in NaN. The loop bench now sets the
   divider outputs to one state with initial conditions, and every simulation carries a 1e10 ohm shunt on
   every node (45 pA at vctrl, far below the 0.3 uA that would raise the reference spur to -35 dBc).

Slow tail after the phase step
   In the whole settling of the loop bench at commit 79b7166 the error overshot the 100 ps step by 32.6 ps
   at tt (cycle 20) and 28.9 ps at ss, and then fell by about 3% a cycle, to 0.96 and 2.24 ps at cycle 120.
   The model from the same state overshot by 22.6 and 4.7 ps, so row model_agreement failed at ss (24.6%).
   vctrl ended 1.08 mV above the calibration's lock voltage at tt and 0.86 mV at ss (0.01 mV at ff), and
   the filter's integrator takes up that offset through C1. The calibration's free runs hold no divider
   on the splitter, while its free run with the dividers started 7.57 MHz off at tt and 0.79 MHz at ss, so
   at ss most of the offset has another cause, which was not found. Once every free run held the divider
   and the lock search waited out the free run's settling (commit 053a939), the start error fell to 0.25,
   0.07 and 6.41 MHz, the transistors overshot by 21.8, 29.0 and 10.4 ps, and the model from the same state
   by 21.8, 23.7 and 12.2 ps. At ss the model still read 2.52 ps at cycle 120 against the transistors'
   2.25 ps, so the tail is the loop's own zero, which the model carries, and vctrl stays above the lock
   voltage while the integrator unwinds it. model_agreement read 3.0, 10.1 and 12.8%.

Transistors flag more cycles than the model
   With the PFD's window from its block bench (92.3 ps at tt) less the reset overlap (32.2 ps), the model
   flags a cycle whose error exceeds about 60 ps, and in the same runs it flagged cycles 1 to 3 at every
   corner. The transistors flagged cycles 1 to 5 and 17 to 25 at tt, down to an error of 31 ps, 1 to 6 at
   ss and 1 to 7 at ff. The model's window was the block bench's duration of the later of up and dn after
   the earlier edge at the offset that sets phase_bad, which holds the flop and reset delay, while the
   model clears up and dn only one overlap after the later edge. The model's window is now that offset
   plus the overlap (blocks.flag_window), 71.9 ps at tt with the static phase_bad flop, so the model flags
   above the 39.8 ps at which the transistors do.

Oscillator bench
----------------

Band 0 ran short of periods
   The first cut sized every free run for four periods of a 3 GHz clock after settling. Band 0 at vctrl
   0.35 V runs at 3.58 GHz at tt, and its first edge after settling came late enough that only three whole
   periods remained. A run now holds one period more than it measures, each band's deck is sized from the
   band below it, and a deck whose clock falls outside that range runs once more, sized from what it measured.

Too few steps a cycle at band 14
   A fixed 2 ps step gave 49.6 steps a cycle at band 14 and vctrl 0.50 V, where the ring runs at 10.1 GHz at
   tt. The step is now set from the fastest clock that the deck expects.

Last clk edge without its clkb edge
   At ss the run of band 5 at vctrl 0.4625 V ended 2 ps after a rising clk edge and before the falling clkb
   edge that answers it, so the skew measure paired that edge with one a period earlier. The last rising
   edge of a run is no longer paired.

Splitter duty at 34% after a uic start
   A free run started with uic, every net of the static blocks set from their operating point and the ring
   set part way through a cycle, moved tap from 0.21 to 0.31 V on its first step. The internal nodes of the
   kit's devices, which .ic cannot reach, start at 0 V there. The splitter's coupling capacitor was left
   about 40 mV off its running charge, and the duty rose from 34% to only 46% in 2 ns. The bench starts from
   an operating point with the ring's nodes, tap and vring held by .ic. At band 8 and tt that start gives
   49.7% on the first cycle and 50.5% after 10 ns.

Time step too small at a crossing after the stated start
   After every divider deck took a stated uic start, `make crossings` at ff with the passives 20% high
   stopped in the vco bench: band 1's free run at its second control voltage ended at 1.9 ns with
   "timestep too small, trouble with node iref". Its step, a fiftieth of the fastest period, was 4.48 ps.
   The same deck stopped at 4 ps and ran through at 3.5 and 2 ps, the same limit on the divider's iref that
   the div bench's chains met. The vco bench's free runs now take at most the divider decks' 3 ps.

Operating point with the divider at ff
   Once cml_div4 loaded the splitter in the vco bench, the run of band 8 at vmid (0.4304 V) at ff stopped
   before its transient, on a singular matrix at an internal node of the first latch and "timestep too
   small" at the operating point. The same deck passed at 0.35 to 0.50 V, at 0.4310 V, and at 0.4304 V with
   the default sparse solver in place of klu, which took 4.9 CPU-seconds against 4.5. The bench's decks now
   use the default solver. The runs were ``signoff sim signoff/pll.toml vco --corner ff`` at commit acef386
   and that run's deck by hand.

Control logic
-------------

First count short after a stopped divider
   With trim codes 0 to 9 dead, the first live code counted 8 edges in 10 cycles against 10. The Gray
   counter's reset was released through two div_clk flip-flops, and div_clk had not run since reset, so
   its first two edges only released the counter. The reset is now released directly, which is safe
   because the first step from zero moves a single bit.

cal_fail one cycle late
   On the rules' cases the bench read cal_fail low on the first cycle in the fail state. The flag was set
   by the fail state itself. It is now set on the edge that enters that state.

Trim at the lowest plausible count
   In the slow-cold crossing band 8 ran at 4.32 GHz at vmid, and every trim_p code counted 6, the lowest
   count that the range of 6 to 15 admitted, so a slightly slower part would have failed its trim. That
   range came from the three corners alone. It now spans band 8's counts over the corners and the
   crossings, 6 to 13, widened by two counts to 4 to 15.

Lock failure at ss that nothing read
   In the clean-clone CI run at commit b85823c the lock run at ss failed its check of the settled phase
   error (10.38 ps in the 200 cycles after locked), and the model bench still wrote lock_time_ns, because
   the lock run exited 0 whenever a lock time was written. The lock run now exits 1 on any failed check,
   and the model bench writes the failures to the row lock_cases.

One settling cycle in the trim
   The count reaches the sequencer two edges after it is sampled, and trim_p changed on the edge that read
   the window's last count, so each window began one cycle after the code changed and ended with two idle
   cycles. trim_p now changes on the edge that samples the last count of the code before, and the window
   starts three cycles later.

A band step left the loop closed at a wrong count
   With a band-switch defect (band 7 counting 24 and band 8 counting 40) the search closed the loop at
   band 7, because only the end bands had a limit on the final count, and the lock state had no exit. The
   final count now fails below 28 at every band but 15 (below 30 there) and above 34 at every band, and a
   watchdog of 256 cycles from close to the first lock sets cal_fail and opens the loop.

Setup missed by the running mode count
   The first cut of the running mode count compared the new count with the stored ones in the cycle that
   formed it, and the flow at commit 729c3cc missed setup at the slow library by 0.404 ns. The timing
   report's worst ref_clk path ran from the synchroniser through the Gray-to-binary gates, the window's
   subtraction, the comparators and a chain of half adders that summed the matches, into the band register.
   Each count is now ranked from its register a cycle after it is stored, with the matches summed in a tree,
   and the slack is 0.436 ns.

Behavioural stand-ins
---------------------

Behavioural ring never oscillated
   The quadrature integrators had a frequency scaled down by 1e9, and the rest point at zero is exact in
   ngspice. The scaling was corrected and a 20 ps kick starts the oscillation.

Model parameter benches
-----------------------

Noise analysis stopped without converging
   The pump's .noise run ended with "Too many iterations without convergence" although the operating
   point of the same deck converged. The real cause was a noise input source with no AC value, which
   ngspice reports this way. The holding source now carries ac 1, set again after every alter of its
   DC value.

Charge kicks away from their phases
   The 30 kicks of the first ISF run landed at phases from 0.02 to 0.90 of a cycle rather than evenly
   spaced. They were placed with the period of a 3 ns free run, and the free-running period still moves
   by about 0.07% while the splitter's bias settles. Each kick is now placed from the reference run's
   own rising edges.

Phase shifts off at a 1 ps step
   With a 1 ps step the phase shift of a 1 fC kick differed from a 0.5 ps run by up to 5%, and the
   settled edges scattered by 5 fs. The ISF runs use 0.5 ps, where the settled edges agree to 1 to 2 fs.

PFD as the divider's load
   The divider delay deck with the PFD on div_clk took 272 s of CPU, of which the PFD's kit cells took
   about 236 s. div_clk now carries 1 fF, as in the loop bench's free runs.

PFD cycles too short
   With 0.5 ns cycles, up and dn were still high at the end of a cycle with 150 ps of offset, because the
   kit flip-flop takes about 90 ps from its clock to up and the reset another 30 ps. A cycle now lasts
   its offset and 450 ps.

Ring ISF run stopped on a repeated time point
   In one model bench run at ff (lock vctrl moved by the regulator's offset) the kicked ring run of the
   ISF wrote the time 7.319279 ns three times, because a kick's PWL breakpoint fell on the 0.5 ps step
   grid, and the wrdata reader refused the file, so the bench gave no figures. The runs were not changed,
   and the next sizing did not meet it. Kick times kept off the step grid would avoid it.

Loop bench at the corners
-------------------------

No division reported at ss
   At ss the first free run (band 8, vctrl 0.35 V) gave clk_out at 4.79 GHz and div_clk edges at 3.09 and
   6.44 ns, a period of 3.343 ns, which is exactly 16 output periods. The divider chain divided. The 9 ns run
   held only two div_clk edges, and the check, which drops the first edge and needs two more, reported no
   division. Every free run is now sized from the slowest clock that it checks: the oscillator runs hold 20
   periods of a 4 GHz output after 1.5 ns of settling, and the run with the dividers holds at least four
   div_clk periods after the first edge.

Operating point of the free runs at ff
   At ff the fourth free run (vctrl 0.3646 V) stopped with "timestep too small, trouble with node iref", and
   at tt and ff the first runs reached their operating point only by source stepping after gmin stepping had
   failed on the divider's load devices. An operating point of the running core has to sit at the ring's
   unstable equilibrium and the divider's symmetric state, which the stepping methods did not reach. Every run
   now starts with uic from stored voltages: an .op of the static blocks alone (bias, trim DACs, filter,
   regulator on a resistive load, pump idle, splitter on a held tap), which converges with dynamic gmin
   stepping at every corner, gives the initial condition of every net of those blocks, and the ring, divider
   and phase detector start from fixed states. The same run at ff then reached 6.40 GHz with no convergence
   failure.

Bias nodes started above the supply
   In the first uic runs the pump barely corrected a 100 ps step, and pbias started at 0.98 V with vdd at
   0.665 V (ss). Only the nets of the static blocks carried initial conditions, so vdd started at 0 V
   under uic, and the decoupling capacitor from pbias to vdd kept its 0.32 V when the supply stepped up.
   The free runs had started the same way, so their bias was disturbed for the first ns as well, and the
   drift of about 10 MHz in their output frequency over the first 12 ns may have had this cause. It has not
   been measured again. Every uic start now also states the supplies and the levels of every enable and code.

Phase detector bench at ff
   With the transistor PFD, the .op of the PFD's block bench (bias, pump, kit buffers, PFD) failed at ff
   after gmin and source stepping ("trouble with node iref"), while it converged at tt and ss. Holding the
   bias and pump nets at their static point did not help, so those nets are not the cause. The failing
   node was not found, because the waves of a failed operating point hold nothing to read. The bench now
   starts with uic like the loop runs, with the PFD at rest, which it reaches before the first edge at
   0.2 ns.

Ten transistor cycles ran away
   In the first ten-cycle runs the phase error went from -35 to +97 ps at tt and from -76 to +89 ps at ss,
   the spur read -21 and -25 dBc, and vctrl ended 1.6 mV above the lock voltage at tt. Under uic the kit
   buffers and the PFD start with every internal node at 0 V, so the reference buffer's output rises at
   t = 0 (0.10 V at the first point in the settling run at ss), which can set the PFD before the first
   real edge, and the pump then charges the filter until the next div_clk edge. The PFD itself was not
   probed in those runs. en_cp now stays low until half a cycle after the first reference edge, which
   clears the PFD with the pump idle, and the phase errors are taken from the reference edges after that.
   The same ten cycles at tt then went from -101.5 to +5.5 ps.

Start error from the free run's settling
   In the clean-clone run at commit 9364c49 the loop bench's start error read 7.57, 0.79 and 6.17 MHz at
   tt, ss and ff against 10 MHz. The lock search had ended on free runs of 6.5 ns without the divider, and
   the start error came from a 15 ns run with the divider at the same control voltage. At tt the divider
   moved the output by only +0.02 to +0.06 MHz. The output of a free run falls while vctrl and vring
   settle from the uic start: at band 8 and 0.413 V it ran at 6.0715 GHz in its second ns and 6.0222 GHz
   in its sixteenth, with vctrl 0.4 mV lower, so the 6.5 ns window read 9.3 MHz above the 16 ns one. This
   is the drift of about 10 MHz that the entry on bias nodes above the supply left open, and stating every
   net did not remove it. Every free run now holds the divider, the lock search's steps hold four div_clk
   periods after the first edge, and the lock point's own run gives the start error, so it is the
   search's own residual.

Pump drew vctrl down after a uic start
   With the bias and the pump on long mirrors, the whole-core run at ss (commit 2c16faa) had vctrl fall from
   0.421 to 0.364 V in its first 5 ns, the error grew to 1.4 ns and the loop slipped a cycle, so the bench
   found 119 reference cycles with a div_clk edge near them. The uic start leaves the long devices' internal
   nodes at 0 V, and the pump came on half a reference cycle after the first reference edge, while its
   mirrors were still returning. At tt the same run met every row with a 52 ps overshoot. The pump now
   comes on six and a half reference cycles after the first reference edge, and the series starts there.
   With that delay alone the run at ss still slipped. The chain's first div_clk edges came about 400 ps
   later than in the free run (read from the start run's div_clk edges), so the error at the pump's start
   was 400 ps rather than 100. Why the chain starts later in the whole core was not read off the waves. A 10 ns start run of the same deck, which ends
   before the pump comes on, now gives the reference its phase.

Bandwidth low at fast devices with passives +20%
   `make crossings` at commit 898ac78 read 11.26 MHz at ff with rscale and cscale 1.2, against 18.21 MHz at
   commit e4ab101. The band capacitors are 20% larger there, so the search picks band 11 (band 4 at ff),
   and the lock sits at 0.450 V, where the locking band's gain is 11.6 GHz/V. At -40 C the pump's current is
   0.84 of its 25 C value with iptat. The bandwidth table held the corners, two crossings, the drift
   directions and the seeds, not the passive crossings. Not mended yet (pending row
   bandwidth-passives-high). Which of the changes since commit e4ab101 moved the figure was not read. At
   the same commit the model bench stopped at ss with passives -20% on a
   loop filter fit 7.0% off, and the div bench at ff with passives +20% on a chain run's time step.

B source for iptat stopped two seeds' operating points
   With iptat driven by a B source on ngspice's temper, the coremc run at commit 7f0e8e3 stopped at seeds 5
   and 7, whose static operating points failed gmin and source stepping ("trouble with node iref"). The same
   deck of seed 7 with a plain current source of the same value converged. Every deck now states its own
   temperature's ratio as a parameter (ptat) and drives iptat from a plain current source, and the coremc
   run at commit 898ac78 passed every seed. Why the B source failed was not traced.

Spur window holds the return of the overshoot at ss
   With the pump three quarters on iptat the loop at ss is faster (20.5 MHz against 15.2), and the loop
   bench's stopping rule held at cycle 40 where it held at 64. Its last 32 cycles then start during the
   overshoot's return (-2.4 ps at cycle 9 to 7.4 ps at cycle 13), and ref_spur read -54.1 dBc against
   -69.0 dBc with the rebuilt regulator alone (commit e4a5601). Read over the last 16 cycles of the same
   run (commit 7f0e8e3) the spur is -66.6 dBc at ss, -67.0 at tt and -60.3 at ff, where the 32 cycles give
   -54.1, -64.3 and -55.0. A quadratic or cubic trend fitted with the tone moves the 32-cycle figure at ss to
   -64.3 dBc, so most of the difference is the error's movement, and at ff the figure moves with the window
   but not with the trend, so the spur itself falls as the error settles toward its static offset. The
   measurement is not changed, because a shorter window needs a rule for when the spur is steady (pending
   row spur-window). The pump's up and dn currents are within 0.9% at the lock at ss.

Start of the free runs and the whole settling
---------------------------------------------

Free runs read fast after a uic start
   A 40 ns free run at tt (band 8, vmid) read 6.333 GHz from 3.5 to 6 ns and 6.293 GHz at 38 ns, still
   falling. Under uic the inner nodes of every device, which .ic cannot reach, start at 0 V, and they
   kicked iref from 0.490 to 0.551 V. The reference diode's 4 µm mirror then brought it back with a time
   constant near 8 ns, and nbias, pbias and the regulator's tail followed. It is probably the drift of
   about 10 MHz that the entries on bias nodes above the supply and on the start error from the free run's
   settling left open, which was not read again on those designs. The kick could not be stated away: moving pbias against it in four passes of 0.5 ps
   did not converge, because a lower start turned the pmos diode on harder. Every free run and closed deck
   now starts from an operating point with every stated net held at its running voltage, so the inner
   nodes start where their terminals put them, and only the first long free run of a bench starts with uic.
   Started that way at the lock point, the closed deck's div_clk period moved from 2499.1 to 2500.2 ps over
   its first three cycles and then by 0.02 ps a cycle, where the uic start had moved it from 2485 to
   2499.8 ps over 17 cycles.

Held start failed at tt, 0.735 V and 105 C
   Started from the static parts' operating point and the ring's and divider's fixed states with the nets
   held instead of uic, the first free run of the model bench stopped at tt, 0.735 V and 105 C with
   "timestep too small, trouble with node iref", as the divider decks had under an .op (design review W5).
   The divider's inner latch nodes and its clock feeds were not stated, and the loop of four transparent
   latches has no well-posed point. The long free run that gives the running state now starts with uic,
   with the divider's clock feeds at vb_n and vb_p, and every later run states every net from it. The same
   condition then ran through.

Lock search read a point while vring fell
   With 3 ns of wait after each move of the held vctrl, the band's tuning at ss gave 12.91 GHz/V at the lock
   point, and the model's step response differed from the transistors' by 12.8% of the step at ss and
   10.4% at tt, with the transistors faster. vring rises within 3 ns of a 70 mV step, but falls only as fast
   as the ring draws the regulator's 150 pF down (about 17 mV/ns at tt), so after the lock search's step
   from 0.50 to 0.438 V at tt the output read 6.528 GHz 5 ns after the step against 6.420 GHz settled, and
   that run averaged 6.469 GHz. The quadratic through the band's runs took the low point. Each free run now
   waits until vring's mean over a nanosecond moves by less than 0.05 mV, which took the gain at ss to
   14.46 GHz/V and the difference to 4.3%.

Closed deck's operating point failed at the fast-hot-low crossing
   At ff, 0.665 V and 105 C the held start of the closed deck failed after gmin and source stepping, and the
   log named singular inner nodes of the PFD's output and mask devices (N38, N42, N50). Only the PFD's
   outputs were stated, and which of its nets left the matrix singular was not found. The PFD's nets now come from a 0.4 ns uic
   run of the PFD alone with the reference low after one div_clk edge, which leaves dn set and up clear, as
   the closed deck holds it while the pump is off. The same deck then reached its operating point without
   stepping.

Start 4.4 MHz fast at ff
   The lock search stops within 5 MHz of 6.4 GHz, and at ff the closed deck's pump-off cycles ran 4.4 MHz
   fast, 1.7 ps of phase a reference cycle. Started at its own lock, the model led the transistors by up to
   6.8 ps (cycle 5) of the 100 ps step. The model now starts at the transistors' pump-off frequency, which
   gave 3.5% on the same run.

Bandwidth under 12 MHz at tt, 0.735 V and 105 C
   With the free runs read on a settled vring, the model bench at tt with 0.735 V and 105 C (commit 238287b)
   chose band 7 (band 8 ran 6.806 GHz at vmid, 0.455 V), which locks at 0.4499 V, where its tuning gives
   10.0 GHz/V against 15.4 GHz/V at the tt corner, and the model's bandwidth read 11.46 MHz against
   12 MHz, with 66.5 degrees of phase margin. The gain falls with temperature while Icp times R holds its
   value. No fix is made here. The bandwidth's window over the
   specification's ranges is the next work. With three quarters of the pump's reference from iptat the
   model bench read 13.21 MHz and 66.4 degrees there at commit 7f0e8e3 (Loop model, Bandwidth over the
   specification's ranges).

Drift bench
-----------

Over its CPU budget
   The first run at tt took 700 CPU-seconds against 480. Its 16 free runs of the oscillator took about 400 s,
   each 20 output periods of a 4 GHz clock with steps of 1 ps. The bench's free runs now hold 14 periods
   with steps of 2 ps, which moved the frequency of three runs at tt by 0.02% or less and both drifted
   control voltages by 0.03 mV, and the same run took 456 CPU-seconds.

Time-out at ss on a loaded machine
   In the clean-clone run at commit 87d269c the drift bench at ss had not finished after its 15 minutes
   of wall time, while the crossings and the wire study ran six more jobs beside CI (a load near 17 on 8
   cores), so its six rows had no value. The bench takes about 6 CPU-minutes there. Its time-out is now 25
   minutes, as for the ripple bench, and the next clean-clone run passed every drift row.

Oscillator gain from a chord
   At ff, with the codes of 105 C at -40 C, the tuning gave 15.8 GHz/V below the lock run and 14.2 GHz/V
   above it, and the model's bandwidth read 15.8 MHz against 14.6 MHz on a quadratic through the same runs.
   The tuning passed through the free runs themselves, which the lock search leaves 3 to 30 mV apart, so
   the gain at the lock point was a chord's and moved with the side of the lock run on which the model's
   vring fell. The band's tuning is now a quadratic through its runs.

Loop bench steps
----------------

Settling run stopped at longer steps
   With a maximum step of 10 ps the settling run at tt stopped at 0.10 ns with "timestep too small, trouble
   with node iref", at 8 ps it stopped at 1.4 ns, and at 5 ps it ran through at tt but stopped at 21 ns at
   ff. At the stop the PFD's inner nodes (the phase_bad gate chain, ref_x, delay4, dn) swung between the
   rails on alternate steps: trap rings on nodes whose time constant is far below the step, and its step
   control did not catch it. trtol=1 stopped the ff run sooner (10 ns). The settling run now takes at most
   3 ps, which ran the whole run at tt, ss and ff.

Free runs at 2 ps moved the band at ff
   With the calibration's free runs at 2 ps and only the lock search's runs at 1.5 ps, the model bench at ff
   read band 4's count at vmid as 32 where the runs at 1 ps had read 33, so the search kept band 4 for band
   3, and the bandwidth there went from 16.93 to 24.08 MHz. Trap reads a ring's frequency low by about
   (2 pi f h)^2 / 12, and the 2 ps runs at tt read 0.051, 0.064, 0.077 and 0.054% below the same decks at
   1 ps, so band 4 sits within 0.06% of the count's boundary at ff. At tt the gain moved from 13.85 to
   15.23 GHz/V, because the two last runs of the lock search, 0.5 mV apart, set a chord. Every free run now
   takes the whole settling's 1.5 ps, and the locking band's tuning is the quadratic through its runs.

Locked run from the calibrated voltage drifted
   The first ten-cycle run of the settling deck from the calibration's lock voltage went from 0 to 17 ps of
   phase error, and its vring tone read -50.9 dBc, most of it from that correction. In the behavioural deck
   vring settles 0.65 mV below the value that gives 6.4 GHz at that vctrl, so the deck was not locked. The
   locked runs now start from the mean voltages of the filter and regulator nets over the last reference
   period of the settling run, and the nominal run then stays within 2.6 ps (-72.8 dBc).

Mismatch seeds from the calibrated voltage drifted again
   When the seeds moved to the spurmc bench (commit 2e6f8c0, since folded into the coremc bench), which has no
   long settling run, they started at the calibration's lock voltage, and the nominal run went from -0.02 to
   +23.8 ps over its ten cycles, with a vring tone of -49.7 dBc and -47.0 dBc at the worst seed. With the pump
   held off the deck ran 14 MHz slow there. About 10 MHz of that is the deck's five-point table of the band's
   tuning, which is linear between points 18 mV apart, and the rest is vring standing 0.3 mV below the free
   runs' value on the ring's measured load. The bench now searches the deck's own lock voltage with the pump
   off (0.94 mV higher at tt, three runs), and the nominal run then stays within 0.71 ps (-67.9 dBc, worst
   seed -55.1 dBc).

Core mismatch bench
-------------------

vmid and the pump currents follow the bias mirrors
   In the coremc runs at tt (the second at commit e2f5d7b), vmid read 0.353 to 0.497 V over the eight seeds
   against 0.4246 V without mismatch, so the band search picked bands 6 to 12 and the lock control voltage
   spread from 0.356 to 0.494 V (mean 0.429 V, sigma 49.5 mV, k·sigma 238 mV). vmid is the current of
   pll_bias's mirror chain (N4, N7 and N8 of two fins, N10 of four, all at 20 nm, 8.5 and 6 mV of threshold
   sigma) through 22.4 kΩ, and the same chain biases the pump, whose up current at code 1 read 14.9 to
   35.4 µA against 21.7 µA. The model's bandwidth then spread from 10.8 to 28.5 MHz and its phase margin from
   60.1 to 67.1°, and mean ± k·sigma leaves 12 to 30 MHz, 55° and 0.35 to 0.50 V. Seed 3's pump gave 22.9 µA
   up against 16.2 µA down, a static phase offset of −13.5 ps. The fix is larger bias and pump devices,
   which this bench does not make, so the five rows stand on the pending list.

Seeds' gain by another method
   The seeds locked by the secant method from vmid, and the quadratic through their runs, a few mV apart
   near the lock, set their gain, while the nominal's quadratic ran from vmid to the window's end. Seeds on
   band 8 at tt read 15.88 to 16.17 GHz/V against the nominal's 15.41 at commit 276d9a4. The locking band's
   gain now comes from two free runs 5 mV of vctrl either side of the lock, whatever search found it, and
   the seeds on band 8 read 15.42 to 15.44 GHz/V against 15.45 (`make zero-seed` at commit 39bce31 runs
   a seed's path with no mismatch draw and reproduces the nominal within the searches' resolution). With
   the former regulator the seeds' bandwidth then read mean 18.02 and sigma 1.46 MHz, and
   mismatch_bandwidth_low missed at 11.00 MHz.

Regulator offset moved the seeds' band
   With the former regulator seeds 4 and 6 picked band 9 and locked at 0.422 and 0.420 V, where the gain
   is 17.6 GHz/V against 15.4 on band 8 near 0.437 V. The band search counts with vctrl at vmid, and the
   pair's offset (sigma 5.2 mV) moves vring, and so the count, against vmid. With the rebuilt regulator
   (offset sigma 1.90 mV) every seed picked band 8 and locked at 0.433 to 0.440 V, and the coremc run of
   the bandwidth table at commit 21d491f gave mismatch_bandwidth_low 13.08 and mismatch_bandwidth_high
   21.32 MHz, where the former regulator gave 11.00 and 25.03 MHz on the same commit. That the offset
   alone moved the two seeds' counts was not separated from the other devices' mismatch.

Forty-cycle offset is the deck's start
   The behavioural deck of the coremc bench starts with uic from the static parts' operating point. In the
   nominal deck at tt (commit 9d5cff6) vring rose from 0.4349 to 0.4412 V over its first 5 ns, and the
   deck's own lock search, whose pump-off runs are read from 5 ns on, measured the oscillator during that
   rise. Over the ten spur cycles the error then went from -7.4 ps through 0 to +12.2 ps, and div_clk's
   period ended at 2502.9 ps, 4.6 MHz slow, so the loop starts the forty cycles with a frequency error. The
   19 to 20 ps that the forty-cycle runs report is most likely its tail rather than a static offset, but
   the forty-cycle runs' own waves were not read. A held start of the
   same deck failed in its operating point (the behavioural oscillator's and the PFD's nets are not all
   stated), so the deck keeps uic and the offset stays a start figure (pending row coremc-deck-start).

Forty cycles do not settle the static phase offset
   On the behavioural deck, seed 3's error passed the block benches' −13.5 ps after 11 cycles, peaked at
   −22.5 ps near cycle 34 and was still returning at cycle 40 (−22.3 ps). Seed 8 behaved the same way
   (−8.3 ps against −1.3 ps from the blocks and −5.1 ps from the pump's charge per cycle in the PFD run). The
   offset steps in with the pump's first pulses, together with what is left of the start's frequency error,
   and the loop's integrator takes both out through the filter's zero, whose R·C1 is some 35 reference
   cycles (86 ns with the planned 3.3 kΩ and 26 pF), so the forty-cycle figure still holds the overshoot. The
   bench prints it beside the block figures and judges the share on the larger of the two block figures.

Ripple bench
------------

Runs parted at ss from the divider's start
   At ss the first div_clk edge of the quiet run came 1.2 ns after the reference's first edge, so the loop
   pulled in over the whole window (6.13 to 6.36 GHz) and the rippled run's edges slipped 670 ps from the
   quiet ones. The two runs' first div_clk edges lay four output periods apart. The divider chain settles
   into one of its states from the uic start, in which vdd dipped to 0.28 V at tt behind the package
   inductor, so its state differed from the free run's, and between the two runs, which differed by about a
   millivolt of ripple. The reference phase now comes from a short start run of the same deck, and the
   ripple starts at the first reference edge, so the pair is one run until then. The same corner then gave
   2.15 ps.

Quiet run at ss started 378 ps off
   With the loop bench's delay before the pump, the quiet run at ss showed its error flat at -378 ps until the
   pump came on and then 87 ps over the window, against the bench's 50 ps. The chain's first period after
   the uic start was 2.11 ns, and the reference was aligned to the first div_clk edge before it. The start
   run's last div_clk edge before the reference now sets the reference's phase, and the same corner gave
   0.78 ps. In the clean-clone run at commit da93bf6 the quiet runs at tt and ff then held 66 and 56 ps
   over the window, because with the pump off the start's frequency error built up phase through the
   delay. The pair's pump now comes on half a reference cycle after the reference's first edge again, with
   the reference aligned as above. Started that way, the quiet run at tt still held 62 ps at 63 ns, while
   vctrl rose 2.7 mV over the run to the whole core's own lock voltage, 2 mV above the calibration's. The
   error falls with the filter's zero (R·C1 of 86 ns), so the window now starts at 100 ns.

Quiet run not in lock over its window
   In the ripple bench at commit 8c07f5d, run again at tt on this machine, the quiet run's phase error over
   the window averaged 32.0 ps with a spread of 11.2 ps, so the difference of the two runs' edges held the
   tail of a static start as well as the ripple (0.662 ps against 0.573 ps in its 100 MHz part). The ripple
   row now reads the loop bench, whose settled whole core goes on with the ripple from the pause at which
   its stopping rule held, and the tone is fitted with a quadratic trend (design review P15). The bench is
   gone.

Band switches on the raw supply
   After the band capacitors grew from 8-64 fF to 10-80 fF, the clean-clone run at commit 2589a79 gave
   3.27 ps at ss against the 3 ps row (1.65 ps at tt, 0.66 ps at ff), and 3.11 ps of it was the 100 MHz
   tone. vring carried only 0.05 mVpp of ripple, worth about 0.25 ps. The band bit inverters ran on vdd,
   so the switches' gate drive, and with it their on-resistance in series with the band capacitors, moved
   with the ripple. The same ss pair with those inverters on a clean supply gave 0.70 ps. They now run from
   vdd through 20 kOhm and 2 pF (a 4 MHz low-pass), which gave 0.85 ps in the same pair. Every transient
   that starts with uic now sets the filtered node to vdd.

Doubled wire load
-----------------

Model agreement at ss kept a third of its margin
   With 0.3 fF on every local net the ten transistor cycles at ss differed from the model by 15.3% of their
   first error, against 6.3% at 0.15 fF, and the settling run by 10.7% against 6.2%. In both runs the
   transistor loop overshoots more than the model, and at 0.3 fF the difference reaches 13.9 ps by the tenth
   cycle of a 91 ps first error. The settling deck at 0.15 fF, run again outside the bench with only the PFD's
   wires doubled, gave 6.6%, with only the pump's 6.4%, and with every cell's wires doubled but the 0.15 fF
   oscillator fit and model 7.3%, so the cells carry about one point of the rise. Putting the 0.15 fF divider
   delay, PFD overlap or pump currents back into the 0.3 fF model moved its figure by at most 0.1 point, so the
   rest comes with the behavioural oscillator's fit and start state at 0.3 fF, which were not separated further.
   No circuit has been changed for it, and the row stays met at 0.3 fF. After the band capacitors grew to
   10-80 fF the same row at ss gave 12.3% at 0.15 fF in the clean-clone run at commit 2589a79 and 3.0% at
   0.3 fF in the wire run at that commit, so the doubled wire load no longer costs it margin there. The
   cause of the earlier rise was not found.

Ten cycles at tt started one output period late
   At tt and 0.3 fF the first phase error of the ten transistor cycles was −256.8 ps, against −101.5 ps at
   0.15 fF and a 100 ps step, so div_clk came about one output period (156 ps) later than the free run had
   placed it. The loop corrected 96.6% of it in ten cycles. The divider's start in that run was not probed.

Mismatch bandwidth below its row at 0.3 fF
   With 0.3 fF on every local net, coremc's low bound of the bandwidth over its eight seeds at tt (mean less
   k sigma) read 11.23 MHz against 12, where it reads 12.05 MHz at 0.15 fF (make wires on the clean clone of
   commit a521e8d, against the CI run of that commit). The margin at 0.15 fF had fallen from 0.21 to 0.05 MHz
   when the locking band's gain moved from a chord to the quadratic through its runs. The seeds' gains and
   pump currents at 0.3 fF were not compared with those at 0.15 fF, so the cause is not separated. Neither
   the pump current nor the filter has been changed for it. With the rebuilt regulator, whose smaller
   offset keeps every seed on band 8, coremc alone at 0.3 fF read 14.44 MHz at commit 898ac78.

Planted faults
--------------

Two circuit slips passed the vco bench's rows
   A slip for the vco bench was tried at tt in a scratch copy before one was kept. With the largest band
   capacitor at the tap switched by band bit 2, the smallest band overlap fell from 79.6% to 39.1%, still
   above 20%. With the regulator's error amplifier inputs exchanged, the ring still tuned (17.2 GHz/V fell to
   5.5 GHz/V, the core drew 8.4 mW against 0.9 mW) and the output range held at 4.99 to 10.83 GHz. The
   range rows have wide margins and judge neither the gain nor the power, so neither slip was kept. The model
   bench's bandwidth row sees the gain, but a fault there reruns that bench at every corner, which the CPU
   budget does not allow twice. A slip that writes the second ring stage's resistor as 1.75k was caught by
   out_high (5.87 GHz at tt), but that row reruns the vco bench at all three corners. The kept slip writes
   the largest band capacitor at the tap as 8f, which the row out_low_fast_hot catches at its one crossing
   (band 0 at 5.47 GHz against 5.2 GHz, fast devices at 105 °C and 0.665 V).

The vco bench stopped on a band that misses 6.4 GHz
   With the ring resistor slip, the band search ended at band 15, which tops out at 5.87 GHz, and the bench
   exited on the missing lock point before it printed the range, so signoff saw no value rather than a
   missed row. The lock point and gain are now left out, with lock_found = 0, and the range figures are
   printed as before.

Supply decoupling
-----------------

vdd bounced by 91 mVpp behind the package
   With no decoupling in the core, the ripple bench's quiet run at tt (commit 64e7a4f) moved the die-side
   vdd by 90.6 mVpp between 20 and 50 ns, almost all of it at 12.8 GHz and its harmonics. The core's
   current from an ideal supply carries 0.70 mA at 12.8 GHz and 0.39 mA at 25.6 GHz, and the bounce's
   lines at those frequencies fit the package's 100 pH against only about 0.13 pF of the core's own
   capacitance on vdd, so the pin was all but undecoupled. A 250 pF bank with 0.6 ohm in series
   (pll_decap) is now placed in the core, and the same bench gave 1.97 mVpp at tt.
   The bank holds the 0.67 pC that the core draws above its mean in one reference cycle to 2.7 mV, and
   puts the resonance with the package's 100 pH at 1.0 GHz (0.92 to 1.13 GHz over the passive spread),
   between the second and third reference harmonics. As MOS decap it would take about 0.015 mm2 at
   16.7 fF/um2, the density of the kit's DECAPx10 cell at tt (5.36 fF in 1.188 x 0.27 um).

Edge jitter of the divider path and the PFD
-------------------------------------------

Whole cells held at their threshold
   The first estimate swept each cell's input until its output sat at mid-supply and integrated the .noise
   output over the cell's bandwidth. The splitter, with three gain stages held in their linear region at once,
   gave 0.35 V rms at clk at tt, which is a rail-to-rail figure and no edge. Each switching node is now held
   at its threshold in the state that charges it there, and the current noise into it is integrated over the
   time that its slew in the divider and PFD runs needs to reach the threshold.

PFD without an operating point
   With its inputs held, a PFD instance had no .op solution, and the DC sweep through the buffer's threshold
   failed at its first point. The reset loop and the keepers of the flops form latches, and with rst held by
   an ideal source the kit's model reported a singular matrix at the device whose drain and source both sat
   on sources. The bench holds rst, bad_qb and the unused path's flop output through 10 ohm, which converges
   by dynamic gmin stepping.

PFD noise decks took 24 to 62 CPU-seconds
   One deck with every held node took 24 to 62 CPU-seconds at tt, because each .noise solves the operating
   point again and a PFD with the pump as its load needed 7 s for it. Loads do not change the current into a
   held node, so the pump was removed, and each PFD instance has a deck of its own, which brought the three
   decks to 6.4 CPU-seconds.

Logic flow
----------

Area mapping grew the netlist
   With ABC_AREA = 1 synthesis gave 4122 cells (489 um2) against 3605 cells (452 um2) with the flow's
   default speed script. The setting was dropped.

No delay target for synthesis
   The flow takes the synthesis period from a `set clk_period` line or the first -period of the SDC, and
   with the period in a variable of another name it wrote an empty clock_period.txt and gave ABC no
   target. The SDC now names the variable clk_period, and ABC runs with -D 2500.

Flow far over its CPU time
   The first runs spent 126 CPU-seconds on pin access in global routing and the same again at the start of
   detailed routing, and about 8 CPU-minutes in the router's first iteration, which left over 1000
   violations on 4041 nets. The router now takes global routing's access points and placement is neither
   timing- nor routability-driven, but detailed routing still takes 1846 CPU-seconds in three full passes
   and the whole flow about 2300, against 4 CPU-minutes planned. It is left open (pending row flow-cpu).

Bench stopped at its time-out
   The first bench run of the flow was stopped by its 40 minutes in the fill step, after 40 minutes of
   routing and placement on one thread. The time-out is now 75 minutes.

report_units cannot be redirected
   The timing script stopped at `report_units >> file` (STA-0564) in a check on a placed database, before
   any bench run reached it. The units and the design area are now written through the timer's own
   redirect.

Layout fault reran the whole flow
   The first layout fault wrote the div_clk period as 125 ps, and the flow bench caught it with −0.437 ns of
   setup slack, but only after the whole flow had run again (2368 CPU-seconds, 41 minutes). The fault is
   now a die drawn for 300% utilization. The bench reads the floorplan's utilization before it places
   anything and stops there above 100%, so the fault costs about one CPU-minute.
