Design review
=============

The plan was read against the specification by reviewers who had no part in it, and each fault below comes
with the concrete case that shows it. The plan was corrected for every fault and no limit was eased. The
second table holds cases found later by reading the plan and the specification, before the parts that they
concern were built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With Icp times R at 88 mV, the Tref/2 sampling delay and a 200 MHz regulator pole in the loop gain,
       the closed-loop bandwidth reaches 30.8 to 32 MHz at Kvco 20 GHz/V.
     - serious (bandwidth row)
     - Icp times R set to 70 mV (3.3 kOhm, 21 uA, 26 pF, 0.54 pF), and a 2-bit charge pump current code.
     - The model bench prints bandwidth and phase margin at every corner, from the parameters that its
       block benches measure there. A model test holds the edge model's bandwidth and phase margin to a
       closed form for a known loop.
   * - R2
     - A two-point line per band misses the lock voltage of a curved tuning law by about 7 mV, so a
       200 ns transistor run ends 13 to 50 ps off.
     - serious (lock rows, model agreement)
     - The loop bench finds the lock voltage at the preset band by regula falsi on free runs, to 0.5 mV,
       and starts the closed loop from that state.
     - Loop bench: start_error_mhz beside settled_error_ps.
   * - R3
     - A ripple run started from a preset drifts 5 to 6 ps peak-to-peak from a 0.5 mV preset error alone.
     - serious (ripple row)
     - Two runs from one locked state, with and without the ripple, and the difference of their edge times.
     - The ripple bench at every corner: two runs of the whole transistor core from one locked state, on
       vdd behind the package's series R and L, and the edge differences of clk_out from 20 to 50 ns. The
       difference measurement (edge_difference) has its test with a known sinusoidal modulation. The
       same runs print the die-side vdd bounce, held by the project row vdd_bounce.
   * - R4
     - The ring swings 0 to vring while the splitter runs on vdd and trips near vdd/2, so at ff and
       0.35 V it never toggles and at tt the duty is about 27%.
     - serious (output range, divider rows)
     - The splitter's first stage is AC-coupled and self-biased, so it switches at the tap's mean.
     - Loop bench: the splitter is driven by the ring's own tap in every run.
   * - R5
     - Lock judged by count accepts any error below 6.25%, so locked rises with the charge pump off.
     - serious (lock time)
     - The PFD makes phase_bad, sampled on the reference clock. Lock needs 64 clean cycles.
     - The logic bench: the pump held off with the oscillator fast and slow never locks, and a band
       override while locked sets lost. The model bench's lock time is the later of locked and the
       model's phase error staying under 10 ps.
   * - R6
     - vmid from an iref-scale mirror settles in 0.17 to 1 us, so trim starts 200 mV low at ss.
     - serious (wrong trim window and band at ss)
     - A unity-gain buffer on vmid drives the C1 node through a transmission gate during preset only.
     - Start-up run of bias, filter and preset at ss (make startup), recorded in the README, and at the
       four crossings of the specification's ranges by make crossings (the two passive crossings from
       signoff's deck with both scales set by the script, because signoff refuses them).
   * - R7
     - The binary band search never counts the band it lands on, so the limit check judges the wrong band.
     - serious (no lock at an end band)
     - One more count at the final code.
     - The logic bench's cases with the band at 0, at 15 and out of reach (cal_fail).
   * - R8
     - Eight mismatch seeds at 4 min each and repeated sweeps in the loop bench overrun 30 minutes of CI.
     - moderate (CI time)
     - The mismatch seeds run in parallel workers, and the loop bench measures only what it needs.
     - The divmc bench runs its eight seeds in four workers, each with the trim window searched outward
       from the centre code and bisections of both edges. The model, loop, ripple, drift and divmc
       benches search the trim window from its centre, and the div bench holds that search to the
       whole sweep (row div_trim_search). CPU time of every bench at every corner is in the CPU time document.
   * - R9
     - The filter resistor alone gives 1.1 to 1.8 ps rms against 0.6 ps budgeted for three sources.
     - moderate (jitter margin)
     - Budget carried at 1.6 ps for 3.3 kOhm. Halving R with doubled Icp, C1 and C2 is the lever.
     - Jitter by source from the model bench at every corner.

Second review
-------------

Nothing was simulated for these cases. Each held on a reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - S1
     - The trim's working window is the longest run of codes whose counts agree. On a part whose divider is
       dead at trim_p 0 to 9 the ten zero counts form the longest run, so a good part ends in cal_fail, and
       with every code dead the check for no window never fires.
     - serious (calibration)
     - A code is accepted only if its count lies within the range that band 8 gives at any corner. The
       window is the longest run of accepted codes, and no accepted code sets cal_fail.
     - The logic bench's cases with trim codes 0 to 9 dead, with every code dead, and with counts at
       each edge of the plausible range.
   * - S2
     - Band and trim are kept after calibration. Enabled at 105 C and cooled to -40 C, the ring drift can
       take vctrl out of the 0.35 to 0.50 V window, and lock is lost, while every bench chooses its codes
       at the temperature where it measures.
     - serious (lock over temperature)
     - A row that keeps the codes chosen at each temperature extreme and requires, at the other, the
       6.4 GHz control voltage inside the window and correct division.
     - The drift bench at every corner's process, supply and passives chooses band and trim_p at 105 C
       and runs the part at -40 C, and the reverse. Its rows hold the drifted control voltage inside
       0.35 to 0.50 V, division at the held code, and the model's bandwidth and phase margin there.
   * - S3
     - The div benches may search both trim codes and find one that covers 4.5 to 8 GHz, which the logic
       would never set, so the delivered part misses the range after trim.
     - serious (divider rows)
     - The div and divmc benches choose the code by the logic's rule (register trim_n, the corner's band 8
       frequency at vmid, the centre of the working trim_p run) and measure both edges at that code.
     - The div bench picks trim_p by the rule and finds both edges at that code at every corner. The
       divmc bench does the same for each of its eight mismatch seeds at tt.

Review of the changed plan
--------------------------

The plan changed in its trim acceptance, its bench table and its handling of the measured oscillator gain,
and was read again with the landed netlists and the free runs at ss and ff. Each case below was worked
with numbers from those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ff band 8 runs 7.7 to 8.2 GHz at vmid (12.0 to 12.8 counts in 10 cycles), the top of a range that
       admits only band 8's own corner counts, so a good code reads 12 or 13 by phase and is rejected at
       random, and wire loads or a crossing move every code outside the range.
     - serious (divider rows after trim, lock)
     - A count is plausible inside the corner and crossing range widened by two counts (6 to 15 from the
       corners, 4 to 15 once the crossings were run), and a code is accepted within one count of the most
       common plausible count.
     - The logic bench's cases with the good counts at each edge of the range and with a dead run. The
       div, model and loop benches pick their code by the same rule.
   * - C2
     - Read as a delay after the reference edge, phase_bad never flags a leading feedback edge, so with the
       pump off and the oscillator 3% fast locked rises.
     - serious (lock and loss detection)
     - The PFD opens its window at the earlier of the two edges, so both signs are flagged.
     - The logic bench's cases with the pump off and the oscillator fast and slow, and a band override to
       a faster band while locked.
   * - C3
     - The typical settling run took 26 to 29 CPU-minutes, the model script adds up to 8, and at ss the
       slower pole stretches settling, so the loop bench passes 30 minutes and the table passes 240
       core-minutes.
     - serious (CI time)
     - The PFD is built from hand-written transistors, which cut its share of each step from 64% to about
       36%. The loop bench settles the whole transistor core for 120 reference cycles at every corner, at 9
       to 10 CPU-seconds a cycle in the clean-clone run at commit 849f8ad and 16 to 17 on a loaded machine
       at commit 79b7166, so its time-out is 75 minutes. The mismatch seeds ran in the spurmc bench, since
       folded into coremc.
     - CPU time of every bench at every corner, and the wall time of the CI run, in the CPU time document.
   * - C4
     - The lock run and the loop bench need each visited band's frequency at vmid and the divider's trim
       window, but the model bench measured only the locking band, so the corner lock times rested on
       values that no simulation at that corner made.
     - serious (lock time, loop start state)
     - The model bench runs the band search at vmid and the trim sweep at band 8's vmid frequency, applies
       the logic's rules, fits a tuning surface over every band, and hands band and code to the model,
       the lock run and the loop run.
     - The model and loop benches print the chosen band and code at each corner.
   * - C5
     - At ff passives the bandwidth reaches 30 MHz near 24.5 GHz/V, and band 8 at ff near 0.36 V measured
       27 GHz/V.
     - serious (bandwidth row)
     - The band chosen at vmid keeps lock near the middle of the control window, where the gain is lower.
     - The model bench at every corner, and the drift bench, which prints the gain, bandwidth and phase
       margin at the drifted control voltage in both directions.

Repairs after the typical-corner loop
-------------------------------------

These were found by running the loop bench again at each corner from a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Repair
     - Covered by
   * - The met lock row was not reproducible, because its closed run passed 40 minutes.
     - The PFD is hand-written in transistors. The loop bench then ran the fallback pair, which took 23 to
       28 CPU-minutes at the three corners in the CI run, and now settles the whole transistor core.
     - Loop bench CPU time at each corner, in the CPU time document.
   * - "No division at ss" was a run too short to hold the divided clock.
     - Every free run is sized from the slowest clock that it checks.
     - The lock search's steps, whose last gives the loop bench's lock point, hold four div_clk periods
       after the first edge.
   * - The operating point of the free runs was fragile at tt and ff.
     - Every loop run starts with uic from an .op of the static blocks and fixed states of the ring, the
       divider and the PFD.
     - The loop bench at ss and ff.
   * - The corner runs started at band 8 and trim 8, a state the product never reaches.
     - The loop and model benches take the band of the logic's search at vmid and the trim code of its
       rule at that corner.
     - The band and code that the loop and model benches print.
   * - The divider's start-up was never simulated.
     - The div bench starts the divider from a supply ramp with no initial condition.
     - The div bench's startup_cycles (project row div_startup).
   * - No device carried junction areas.
     - With this kit's cards the areas move a 10-fin drain only from 0.113 to 0.115 fF.
     - Stated in the Blocks document.

Review of the finished plan
---------------------------

The last changes added a block (the decoupling bank), the logic's flow and the planted faults, and moved
the trim's plausible range. They were read against the budgets with the numbers of their own runs.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - Behind the package's 0.1 ohm and 100 pH the core's own switching moved the die-side vdd by 51 to
       133 mVpp, mostly at 12.8 GHz, because the core gives vdd only about 0.13 pF.
     - serious (supply inside the specification's 5%)
     - A 250 pF bank with 0.6 ohm in series (pll_decap), damped against the package at 1.0 GHz.
     - The ripple bench's vdd_bounce_mvpp at every corner (project row vdd_bounce, 35 mVpp).
   * - F2
     - At the slow-cold crossing band 8 counts 6.74 in 10 cycles, exactly the lowest plausible count of
       the range 6 to 15 that the corners alone gave, so a slower part fails its trim.
     - serious (calibration at a crossing)
     - The range is taken over corners and crossings and widened by two counts: 4 to 15.
     - The logic bench's cases at each edge of the range, which read it from the rules.
   * - F3
     - The plan gave the flow 6 CPU-minutes, but the router needs about 30 for pll_ctrl's 4232 nets on
       this library, and a layout fault that reruns the flow doubles it, so the whole sign-off passes its
       200 CPU-minutes.
     - serious (CI time on 2 cores)
     - The layout fault stops at the floorplan, the flow runs on four threads for its wall time, and the
       logic was made smaller. The sign-off's CPU stays above 200 minutes (pending row cpu-budget).
     - The CPU of every bench and fault, and the wall time of the CI run, in the CPU time document.
   * - F4
     - The closed runs start from a free run with the divider chain, which runs 5 to 7 MHz below the
       oscillator deck that the lock voltage search uses, so the start error can reach its 10 MHz by
       the sign of the search's residual.
     - moderate (start state of the closed runs)
     - The offset was the free run's settling after its uic start, not the divider: a 6.5 ns run reads
       about 9 MHz above a 16 ns run, and the divider moves the output by less than 0.1 MHz. Every free
       run holds the divider, and the lock search's steps hold four div_clk periods after the first edge,
       so the lock point's own run gives the start error with no run added.
     - Loop bench start_error_mhz at every corner (project row loop_start_error). At 0.3 fF the loop bench
       at ss read 5.14 MHz, the lock search's own residual (``signoff sim signoff/pll.toml loop --corner ss
       --at cwire=0.3f`` at commit 27edb7d).

Review of the built design
--------------------------

The finished design was read bench by bench against the evidence that each figure rests on, with runs of
the sign-off's own decks at every corner. Each case below was repaired, and the figures of the repair come
from the schematic in ``signoff sim signoff/pll.toml BENCH --corner C`` runs at the commit named, unless
the CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - The lock rows came from the fallback pair (behavioural oscillator and dividers, then sixteen
       transistor cycles), although the whole core ran 9 to 10 CPU-seconds a reference cycle, so its
       settling fits the 30 minutes that the specification gives a corner. The spur came from cycles that
       were still correcting the step.
     - serious (lock rows, spur, power)
     - The loop bench settles the 100 ps step on the whole transistor core for 120 reference cycles at
       every corner, from the calibration's band, trim and lock voltage, with 1.5 ps steps. The settled
       error comes from the last 8 cycles, and the spur, power and phase_bad level from the last 32. At
       commit 053a939 the settled error was 0.91, 2.89 and 0.03 ps and the spur −68.7, −70.9 and −79.5 dBc
       at tt, ss and ff. At tt 1 ps steps moved the settled error by 0.09 ps and the spur by 0.3 dB
       (``make lock-fine`` at commit 2e6f8c0). The pump and PFD mismatch spur moved to the spurmc bench.
     - Loop bench rows lock_typical, lock_corners, ref_spur, power, loop_ten_count and
       loop_ten_correction at every corner they name. spurmc row mismatch_spur (−55.2 dBc at commit
       053a939).
   * - V2
     - model_agreement compared 10 of 16 cycles and divided by the transistors' first error, and a factor
       of 2 in the pump current or the gain moved a ten-cycle series by only about 25%.
     - serious (model_agreement)
     - Every cycle of the whole settling is compared with the model started from the same state and first
       error, and the largest difference is divided by the 100 ps step: 3.0, 10.1 and 12.8% at tt, ss
       and ff at commit 053a939.
     - Loop bench row model_agreement. A unit test on the recorded tt series in tests/cases, in which the
       pump current or the gain off by 2 or by one half gives more than 20%.
   * - V3
     - The oscillator was fitted on free runs with no divider on the splitter, and the core with its
       dividers ran 7.6 MHz off at tt.
     - serious (start state, model)
     - Every free run of the calibration and the drift bench holds cml_div4 and its back end, and the vco
       bench holds cml_div4 with its bias (the back end moved no tuning point by more than 0.6 MHz and cost
       155 CPU-seconds). The divider moved the output by less than 0.1 MHz. The offset came from the free
       run's settling after its uic start, which the lock search's 6.5 ns runs did not wait out. The lock
       search's steps now hold four div_clk periods after the first edge, and the start error is the
       search's own residual: 0.25, 0.07 and 6.41 MHz at tt, ss and ff, and 5.14 MHz at ss with 0.3 fF.
       The slow tail after the overshoot stayed. The model started from the same state shows it too (2.52
       ps against the transistors' 2.25 ps at ss at cycle 120), so it is the loop's own zero, not an
       offset.
     - Loop bench row loop_start_error at every corner. Unit tests of the cached lock point and of the
       division check.
   * - V4
     - R, C1 and C2 were typed into the model, so halving R in the netlist moved no model figure.
     - serious (bandwidth, phase margin, jitter)
     - An .ac run of pll_filter at the lock voltage, with the pump enabled and idle, the regulator on the
       ring's load and the wire load, fitted for R, C1 and C2. With R1 halved in a copy of the tree the
       model bench at tt gave 9.19 MHz and 53.7° against 15.13 MHz and 66.7° (commit 5b65161).
     - The model and drift benches at every corner. Unit tests of the fit on known networks, a factor of 2
       in R or C1, and garbled input.
   * - V5
     - No row read the startup bench, so the preset settling of bias and filter was checked at no corner
       in CI, and the tool row's reason was inexact.
     - moderate
     - Project row startup_vctrl on the distance of vctrl from vmid at 240 ns, at every corner: 0.17,
       0.42 and 0.20 mV at commit 2d92ef2, with 10 ps steps that gave the 1 ps figure to five digits at
       ss. The tool row now says that signoff looks for {cscale} in the deck's own text, where the only
       capacitors are wire loads, and cites crossing runs of a clean tree at that commit.
     - startup bench at every corner (row startup_vctrl). Pending row crossings-startup-passives.
   * - V6
     - mismatch_spur came from the behavioural deck but was shown as schematic, and the datasheet's line
       "bias, regulator, ring and splitter" held only the regulator and ring on their own supply.
     - moderate (labels)
     - The spurmc figure is labelled as the behavioural oscillator and dividers with the transistor PFD,
       pump, filter, bias and regulator. The power line names the regulator and ring, and the bias and
       splitter are in the rest, by difference.
     - The datasheet and README results table, written by ``make datasheet``.
   * - V7
     - phase_bad pulsed to 0.62 to 0.68 of vdd for 3 to 9 ps in every cycle in lock, and the transistors
       flagged cycles that the model did not.
     - serious (false loss of lock, lock time)
     - The last stage of the single-phase flop evaluated while its precharged node was still high. The flop
       is a static master-slave, and phase_bad stayed below 2.7 mV over the settled cycles at every
       corner at commit 053a939. The model flagged only above the window less the overlap (about 60 ps at
       tt), while the transistors flag above about 40 ps, so the model's window is now the offset that sets
       phase_bad on the transistors plus the overlap (71.9, 97.5 and 50.3 ps at tt, ss and ff). The model
       bench's lock time stayed 1760, 1802.5 and 1760 ns with it (commit 7ba03b4).
     - Loop bench row phase_bad_level at every corner, and flagged_cycles beside model_flagged_cycles: in
       the CI run at commit b85823c the transistors flagged cycles 1 to 5, 1 to 5 and 1 to 6 at tt, ss and
       ff, and the model cycles 1 to 5 at each.
       Model bench pfd_bad_level_v. Unit tests of the model's flagging at the measured offset.
   * - V8
     - The CPU rows quoted older, loaded runs.
     - minor
     - Restated from the CI run of a clean clone at commit b85823c: 318 CPU-minutes, of which the whole
       settling holds about 7200 CPU-seconds. The div bench took 233, 223 and 202 CPU-seconds, inside its
       240, so its pending row was removed.
     - The bench table of the CPU time document, pending rows cpu-budget and flow-cpu.

Review of the control logic
---------------------------

The RTL, its cases, the lock run and the rules were read together, and mutants of the RTL were run in a copy
outside the project. Each case below was repaired. The mutants named in the last column were run again by
hand on the repaired logic at commit 0dd938b, each in a copy, and each failed the logic bench.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - A loop that closes but never locks was never flagged: with band counts of 24 at band 7 and 40 at
       band 8 the search closed at band 7, and a dead pump or a stuck phase_bad stayed in LOCK with every
       flag low.
     - serious (calibration)
     - A final count above 34 fails at every band, and below 30 at band 15 and below 28 at every other band
       (a band step and a count of phase), in the RTL and in ``rules.band_search``. A watchdog of 256
       cycles from close to the first lock sets cal_fail and opens the loop, and a loss of lock after the
       first lock does not arm it again.
     - Logic bench cases: dead pump and stuck phase_bad (cal_fail exactly 256 cycles after close), the
       band-switch defect, a slow part ending on 29, and a lock lost after the watchdog's span (no
       cal_fail, the loop closed, locked again). Mutants without the watchdog, with it armed again by lost,
       or with the residual limit at the end bands alone fail 8, 3 and 4 checks. Unit tests of the rules'
       limits.
   * - L2
     - The model saw only band, trim_p, en_cp and preset, so both enables tied low passed every register
       and reset check.
     - serious (a check that cannot fail)
     - The model gives no edges and no pump current unless en_bias and en_ldo are both high, takes the
       pump current of the icp code (every code measured by the model bench's pump run at the corner), and
       divides only at the trim_n of its trim window.
     - Every calibrating case checks both enables from START to LOCK or FAIL; the registers case locks at
       icp code 3. The mutant with both enables low fails 343 checks. Unit tests of the model's enables,
       pump codes and trim_n.
   * - L3
     - Mutants that moved the end-band limits to 30 and 34 and widened the trim acceptance to two counts
       passed every check.
     - serious (untested decisions)
     - Exact-count cases at each decision edge.
     - Rules cases: final counts 29 and 30 at band 15, 34 and 35 at band 0, 27 and 28 at band 7, and seven
       10s, a 12 and eight 10s giving code 12. The three mutants fail 2, 2 and 1 checks. A second trim over
       the counts of a first covers the ring's unreset registers (the mutant that compares them fails).
   * - L4
     - The band override also acted in the trim and its rule pass, so the trim counted at the override band
       against band 8's plausible range.
     - serious (bring-up mode)
     - The override acts only outside the trim and its rule pass.
     - Case band override 0, 8, 14 and 15 with the trim automatic, on a band step of 700 MHz that puts band
       14 at 10.65 GHz (count 16). The old behaviour fails 54 checks.
   * - L5
     - Lock time was set by the schedule: 1760 ns in every run, the trim window had one settled cycle and
       two idle ones, and the trim took 241 cycles.
     - moderate (lock_time margin)
     - trim_p changes on the edge that samples the window's last count, so each window has three settled
       cycles; the most common count is kept as the counts arrive (211 cycles for the trim); clean cycles
       are counted after 16 cycles of blanking from close. Close moved from 1292 to 1267.5 ns. Over four
       start phases the lock time is at most 1607.5, 1770 and 1570 ns at tt, ss and ff at commit 0dd938b and
       in the CI runs at commits af30477 and 4bbc28d,
       the ss figure from the phase that leaves the search on band 9, 6% below 6.4 GHz at vmid.
     - Model bench row lock_time at every corner over four start phases. The 20% margin is open at tt and
       ss, with three attempts (pending row lock-time-margin). A mutant that snapshots the window two
       cycles early fails 280 checks.
   * - L6
     - ``benches/lock_run.py`` exited 0 whenever a lock time was written; in the CI run at commit b85823c
       its ss check of the settled phase error failed unread.
     - serious (a check that cannot fail)
     - The lock run exits 1 on any failed check or a missing lock time, and prints every figure.
     - Project row lock_cases on the model bench's lock_failures at every corner. Unit tests of the lock
       run's exit on a failed check and on missing lock times.
   * - L7
     - The logic bench's corner cases read parameter files written before the band capacitors, the band-gate
       low-pass and the decoupling changed, so its no_corners reason was not true.
     - moderate
     - The lock and pump-off cases run in the model bench against that run's parameters. The logic bench
       keeps the cases that no corner changes, on ``tests/cases/logic_loop.json``, a loop typed for them and
       named as no corner, and the corner files are removed. The planted search fault is cut again on the
       changed sequencer, and in the CI runs at commits af30477 and 4bbc28d it moved logic_bench to 40.
     - Project row lock_cases (0) at every corner; row logic_bench. The planted fault
       band_search_no_final_count failed 40 of 595 checks in a copy at commit f022001.
   * - L8
     - The README's pump-off offsets (3.2% and 1.4%) and bands at ss did not trace to a run.
     - minor
     - The lock run prints every figure it reports, and the control logic document quotes them from
       there with the commit. The case files' notes name the run and commit.
     - The lock run's printed figures in the model bench's log.
   * - L9
     - The loss of lock raised from the fourth flagged cycle to the fifth (``flagged_run_next >=
       loss_cycles`` to ``>``) passed every check of the logic bench: no case pinned the count of flagged
       cycles that loses the lock.
     - moderate (untested decision)
     - An exact-count case at the edge.
     - Case loss of lock on exactly the loss count: a run of three flagged cycles keeps the lock, and a run
       of four sets lost in the cycle after the edge that acts on the fourth. In copies outside the project
       the mutant with ``>`` fails 1 check and one with ``>= loss_cycles - 1`` fails 2.
   * - L10
     - The close blanking one cycle shorter (``CLOSE_BLANK`` 16 to 15) passed every check, and the cases
       defined ``CLOSE_BLANK`` and never used it.
     - moderate (untested decision)
     - An exact-count case at both edges of the blanking.
     - Case close blanking's last and first counted cycle: 16 cycles in close, a flag acted on in the last
       blanked cycle leaves locked on the cycle of the run without a flag, and one acted on in the first
       counted cycle delays it by one cycle. In copies outside the project the mutants with 15 and 17 fail
       3 and 2 checks.
   * - L11
     - Locked set one clean cycle early (``clean_run_next >= lock_cycles`` to ``>= lock_cycles - 8'd1``)
       passed every check of the logic bench: no case pinned the cycle on which locked rises.
     - moderate (untested decision)
     - An exact-count case at the edge, at the reset lock count and at a written one.
     - Case lock on exactly the lock count, at the reset value of 64 and at a written 100: with every cycle
       clean, locked is read exactly the lock count of cycles after the 16 blanked cycles and not in the
       cycle before. The relock in case lost held through a relock until enable drops takes the same count.
       In copies outside the project, on the RTL of commit a9a361e, the mutant fails 3 checks, and one with
       ``>= lock_cycles + 8'd1`` fails 3.
   * - L12
     - Clearing lost on the first clean cycle after it was set passed every check of the logic bench,
       although the port table of the control logic gives lost as a loss of lock since enable.
     - moderate (untested decision)
     - A case that holds lost through a relock and a disable. The RTL already kept lost until enable
       dropped, as the register map gives it, and is unchanged.
     - Case lost held through a relock until enable drops: four flagged cycles set lost, which stays set while
       locked rises again the lock count later and until the drop of enable passes its synchronizer, and is
       clear after it. The status register reads 0x27 after the loss, 0x37 after the relock and 0 after the
       drop. In a copy outside the project, on the RTL of commit a9a361e, the mutant fails 4 checks.

Review of the analog core's matching
------------------------------------

The netlists of the bias, the pump, the regulator and the loop's other blocks were read against the
specification's mismatch, a threshold offset of 12 mV sigma for one fin scaled by one over the square
root of the fin count. The coremc bench puts that mismatch on every device of pll_bias, pll_cp, pll_pfd,
pll_filter, pll_ldo, pll_ring and pll_splitter for the eight fixed seeds at tt, and on the pump and the PFD
at ff, where the phase_bad window is shortest. The bias and the pump were resized for M1, M2, M6 and M7
(design failures, "Pump and bias sized for matching, third resize"). The regulator of M3 was rebuilt with
the bandwidth work over the specification's ranges (design failures, "Second rebuild taken with the whole
settling"). Figures below are from the coremc design run at tt on commit 2c16faa unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - The bias chain sets the pump current and vmid through 2-fin, 20 nm mirrors (pll_bias N4, N7, N8 and
       N10, and the pump's feed), which gives sigma(Icp) near 20% and sigma(vmid) of tens of mV. The bandwidth
       follows Icp, and vmid moves the band that the search picks.
     - serious (bandwidth, control window)
     - The reference diode, pbias and the pump's feed, reference and sources are long devices in strong or
       moderate inversion (M7), and vmid is a resistor ratio of vdd (M6). Over 16 seeds of the pump testbench
       at tt, sigma of the code 1 current is 3.6% up and 3.8% dn, against 21.5%. The first two resizes are in
       the design failures.
     - coremc rows mismatch_bandwidth_low and mismatch_bandwidth_high at tt: 16.13 to 20.09 MHz over the
       seeds, mean 18.02, sigma 1.21, mean - k*sigma 12.21 MHz and mean + k*sigma 23.83 MHz. The bandwidth
       row at every corner from the model bench.
   * - M2
     - The pump's wide 20 nm sources in weak inversion and its 4-fin replica pair give sigma(up - dn) of 10 to
       15%, so a part's static phase offset may reach the phase_bad window, most of all at ff.
     - serious (lock detect)
     - The sources are long mirrors (M7) and the replica loop is gone, so up is a plain mirror of two dn
       units: sigma(up - dn) is 2.3% over 16 seeds of the pump testbench at tt. The static phase offset is
       measured on every seed as the PFD's balance point plus the pump's charge balance, and from the pump's
       own charge per cycle in the PFD's run, and the larger is held against half the model's window.
     - coremc row mismatch_phase_offset at tt and ff (at tt the worst seed 21.8% and mean + k*sigma 38.0%),
       mismatch_phase_bad and mismatch_spur at tt (phase_bad in 0 cycles, the worst spur -57.93 dBc).
   * - M3
     - The regulator's amplifier tail is two devices in series and in triode at vctrl 0.35 V, so its current
       and the amplifier's gain follow vctrl, and the pole at ss is low. The input pair's offset moves vring
       against vctrl in every part.
     - moderate (phase margin, jitter, control window)
     - The second rebuild is taken: one 36-fin tail switched at its gate, a 128- and 144-fin pair in weak
       inversion, 150 nm loads and a 28-fin diode on the gate node. At vctrl 0.35 V the tail node stands
       32 to 35 mV above the tail's 2 Id/gm at every corner, and the pair's offset sigma is 1.90 mV over 16
       seeds at tt (the rebuild's own run, not repeated). A first rebuild with a 384-fin pair loaded vctrl
       above the regulator's bandwidth, and the second waited until the ripple row no longer started from a
       static state. The regulator's own loop is measured, opened at the feedback gate.
     - Model bench figures ldo_pole_mhz and ldo_phase_margin_deg at every corner, in the README beside the
       loop's phase margin and jitter: the pole at 360.2, 156.5 and 768.1 MHz and the regulator's own phase
       margin at 75.4, 84.6 and 65.3 degrees at tt, ss and ff in the CI run at commit 753ec32. coremc's seed
       figures of the regulator's offset and pole, and its rows (mismatch_bandwidth_low 14.58 MHz in that run).
   * - M4
     - Ten reference cycles of the mismatch spur run do not show where a mismatched part settles or whether
       phase_bad stays clear.
     - moderate
     - Each seed's spur runs ten cycles from its own lock state, and the two seeds that end them farthest from
       the reference run forty cycles on the same deck. Their error was still coming back from an overshoot at
       cycle 40 in the design run, so the forty-cycle offset is printed beside the blocks' figure and is not
       yet a settled value.
     - coremc row mismatch_phase_bad (phase_bad at the reference's sampling edge in the last 32 of forty
       cycles): 0 cycles for seeds 7 and 1, whose forty-cycle offsets of 20.6 and 19.7 ps stand beside 3.2
       and 1.7 ps from the blocks and 7.8 and 6.7 ps from the pump's charge in the PFD's run. Every seed
       ends its ten cycles 10 to 15 ps late on the behavioural deck, so that deck's offset is not yet
       traced to the blocks.
   * - M5
     - Eight seeds sample about 1.5 sigma either side, so the worst of eight says little about yield.
     - moderate
     - coremc prints each seed's figures, the worst seed, the mean and sigma, and mean +- k*sigma, where k =
       4.815 is the one-sided normal tolerance factor for eight samples that bounds 99.865% of parts with 90%
       confidence, from the noncentral t distribution (Meeker, Hahn and Escobar, "Statistical Intervals: A
       Guide for Practitioners and Researchers", the one-sided normal tolerance bound). Each row holds the
       worse of the worst seed and that bound.
     - Unit tests of the tolerance factor against table values, of the bounds and of the worst-seed picks in
       both orders. Every coremc row.
   * - M6
     - vmid was pll_bias's mirror current through 22.4 kOhm, so over the eight seeds it read 0.353 to 0.497 V.
       The band search counts at vmid, so each seed locked near its own vmid, and the oscillator gain follows
       the lock point (10.9 GHz/V at 0.494 V, 25.0 at 0.356 V): most of the bandwidth's spread was vmid.
     - serious (yield)
     - vmid is 0.6128 of vdd from two resistors, which with the specification's ideal resistors has no
       mismatch term. It moves with vdd (0.408, 0.430 and 0.451 V at ss, tt and ff). The divider is 22.4 kOhm
       in all, because the idle preset buffer leaks up to 0.65 uA into vmid when hot.
     - coremc rows mismatch_vctrl_low and mismatch_vctrl_high at tt: lock at 0.420 to 0.441 V over the
       seeds, mean 0.4329 V, k*sigma 31.9 mV, bounds 0.401 and 0.465 V. The drift rows at every corner.
   * - M7
     - The two earlier resizes bought matching with area in weak inversion (4000 to 13200 fins at 100 nm, and
       1000 to 4700 fins at 1 um). The mismatch does not fall with length, so a mirror near gm/Id 10 reaches
       2 to 3% with tens of fins, where weak inversion needs several times the fins.
     - moderate (area, noise)
     - The NMOS mirrors run near gm/Id 7 at 4 um (40 to 108 fins) and the PMOS ones near gm/Id 14 at 1 um
       (100 to 480 fins), sized from sigma(I)/I = (gm/Id)(12 mV/sqrt(nfin)). The two blocks hold about 4050
       fin-micrometres of gate against 10 before. Their internal charge moves them in a uic start, so the
       PFD's window run waits 8 ns before its first edge (design failures, "Long devices moved by a start
       from stored voltages").
     - The pump testbench's currents at every code and corner in the model bench, and coremc's seed figures
       of the pump's up and dn currents.

Review of the sign-off's cost
-----------------------------

Each case below quotes the figures of the clean-clone CI run at commit 1e4b750, read bench by bench from
its own folders, and of single runs of its decks made at that review. The runs that now cover each case
are named in its last column, with their figures in Bench notes (Calibration free runs, Loop bench) and in
CPU time.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - A reference cycle of the whole core costs 16 to 17 CPU-seconds at any load: 1682 time points at the
       forced 1.5 ps step and 5295 Newton iterations a cycle, 88% of it in the evaluation of 317 BSIM-CMG
       devices, of which the PFD holds 106. A 2 ps step saved 9% and moved the phase error by up to 3.8 ps,
       and a 3 ps step moved it by up to 13.7 ps.
     - serious (the run's cost)
     - Not repaired. The whole core's 10 ns start run at tt, run twice as it is and once each with
       bypass=1, gmin=1e-12, the default sparse solver and reltol=2e-3, side by side at a load near six,
       reported the same 6719 time points and 21253 Newton iterations in every run but the last (20972), and
       28.3, 28.3, 28.9, 29.6, 30.0 and 27.7 CPU-seconds, so no solver option is a lever. No two devices of
       any block share all four terminals and their length, so none merge. The PFD's delay chains could lose
       about 16 devices to longer channels, 5% of the core, which would change what the window and the
       reset delay track over the corners. The 1.5 ps step is kept.
     - The six start runs named here, made outside the sign-off and not kept. Pending row cpu-budget.
   * - W2
     - Most benches step finer than what they measure needs (coremc's free runs at 1 ps and its decks at
       0.5 ps, the same in the model and loop benches' calibrations), against the 50 points a cycle of the
       fastest signal for a frequency and 200 for jitter.
     - moderate (the run's cost)
     - The calibration's free runs take the whole settling's 1.5 ps, the PFD's window runs 2 ps and the
       ring's load runs 2 ps, each checked once against its earlier step at tt (Bench notes, Calibration
       free runs, Steps). Free runs at 2 ps read 0.05 to 0.08% low, which at ff moved band 4's count at vmid
       from 33 to 32 and the search from band 3 to band 4, and a search of mixed steps tilted the gain by
       10% at tt (design failures, "Free runs at 2 ps moved the band at ff"), so 2 ps was not kept for them.
       The lock search ends within 5 MHz of 6.4 GHz, where 0.5 mV allowed up to 10.4 MHz at ff.
     - The model and loop benches at tt, ss and ff and coremc at tt and ff of Bench notes (Calibration
       free runs, Steps). Pending rows cpu-budget and coremc-cpu.
   * - W3
     - The settling runs 120 cycles at every corner, where a rule that keeps the whole 32-cycle window of
       the spur, power and phase_bad rows under the 10 ps row and the last eight cycles under 5 ps would stop
       near 83, 105 and 55 cycles at tt, ss and ff.
     - moderate (the run's cost)
     - The settling pauses every four cycles from cycle 40 and stops on that rule, with a cap of 200 cycles
       that fails the bench. On the resized bias and pump the loop overshoots by 57 and 67 ps at tt and ss and
       its tail falls through the filter's zero, as the model's does, so the rule stopped at 120 cycles at
       tt, 140 at ss and 80 at ff in the loop bench's runs of Bench notes (Loop bench), where the review's
       estimate came from the design before the resize.
     - `tests/test_loop.py` (the rule's edges), `tests/test_spice.py` (pauses leave the waves of one run),
       and the loop bench at every corner in CI.
   * - W4
     - coremc takes about 4300 CPU-seconds over its two corners, where the plan gives it 20 CPU-minutes; its
       floor is in its PFD, spur, forty-cycle, regulator, pump and nominal decks, its seeds' band searches
       and its two calibrations.
     - moderate (the run's cost)
     - Its free runs, PFD and regulator decks take the steps of W2. Its calibration is not shared with the
       loop bench, which calibrates at the same two corners (CPU time gives what that would save).
     - coremc in CI (CPU time). Pending row coremc-cpu while it stays above 2000 CPU-seconds.
   * - W5
     - At tt with 0.735 V and 105 degrees C, inside the specification's ranges, the model, loop and div
       benches stop at their first divider-chain deck: its transient operating point finds a singular matrix
       at a latch's load, with or without the deck's initial conditions. Started with uic the same deck runs
       through. A loop of four transparent dynamic latches has no well-posed operating point.
     - serious (a start that fails inside the ranges)
     - Repaired at commit 951a35d. Every transient deck that holds the divider (the chain runs, the divider
       delay deck, the vco bench's free runs and the div bench's start-up run) starts with uic from an .op
       of its static parts, moved against the kick of the uic start, with the sources' nets at their levels
       and the divider in one of its four states, and the chain is judged from 32 input cycles on.
     - `signoff sim` of div, vco and model at tt, ss and ff before and after (bench notes, Start of the
       divider decks), and of model, div and loop at tt, 0.735 V and 105 degrees C (crossings, Single
       conditions inside the ranges).

Review of the whole settling's start
------------------------------------

A clean clone of 8c07f5d was read cycle by cycle. Each case below quotes that run, and the runs that now
cover it are `signoff sim signoff/pll.toml loop --corner C` at commit 238287b at tt, ss and ff, and at ff
with 0.665 V and 105 degrees C, with their figures in Bench notes (Loop bench) and in the crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V9
     - The lock search's 6.5 ns free runs ended while vring still settled from the static operating point,
       so the settling started 1.2 to 2.2 mV of vctrl below the loop's own lock and about 25 MHz slow. The
       first error was -69.2 ps for the 100 ps step at tt, the transistors overshot by 57.1 ps (82%) and
       67.1 ps at tt and ss, and the stopping rule ended at 120, 140 and 76 cycles. The model, started at
       the same vctrl, followed them within 10%, so the agreement compared two start errors.
     - serious (the step comparison, loop_start_error and the settling's cost)
     - Every free run and the closed deck start from a running state with every net held in the operating
       point, so the devices' inner nodes start where their terminals put them (the uic kick on iref was
       the slow settling). The free runs wait until vring settles, the pump stays off until the period
       settles, and the model starts at the transistors' pump-off frequency. The first error is now
       -100.9, -101.3 and -105.5 ps, the overshoot 13.6, 10.1 and 11.8 ps, and the rule ends at 80, 64 and
       60 cycles at tt, ss and ff.
     - Loop bench at every corner in CI: initial_error_ps, overshoot_ps, closed_cycles and
       step_mismatch_pct (4.3, 4.7 and 3.5%). `tests/test_loop.py` (the pump-off rule, the reference's
       alignment), `tests/test_calibrate.py` (the wait on vring), `tests/test_model.py` (the model's
       start).
   * - V10
     - The regulator rebuilt with one switched tail in saturation was set aside because the ripple bench's
       quiet run at ss, started from a static state 13.6 mV of vring below lock, lost lock. The ripple
       bench also repeated the loop bench's calibration and start at every corner.
     - moderate (a regulator held back, and cost)
     - The ripple row reads the loop bench: 5 mVpp at 100 MHz on vdd behind the package starts where the
       settling's rule holds, on the same run, and the ripple bench is gone. The regulator's rebuild waits
       for the bandwidth work over the specification's ranges, with which it was taken (B1).
     - Loop bench at every corner in CI: ripple_jitter_pp_ps (0.63, 0.71 and 0.44 ps) and vdd_bounce_mvpp.
   * - V11
     - At ff with 0.665 V and 105 degrees C the loop bench stopped before its settling: the lock search's
       divided free run at band 4 collapsed for 2 to 6 ns after its stated start while vb_n and vb_p moved
       toward their clocked levels, and held fewer than four div_clk edges.
     - serious (the main bench cannot run at a legal condition)
     - The free runs are one paused run that starts from the running state with the divider's bias nets
       and clock feeds at their clocked levels. The closed deck's operating point at that crossing failed on
       singular inner nodes of the PFD until the PFD's nets were stated from a short run of the PFD alone.
     - Loop bench at that crossing, once (crossings, Loop bench at the fast-hot-low crossing): every row met.
   * - P12
     - The closed deck's pump-off cycles sat inside the regulator's start transient, and its div_clk period
       still grew 1.5 ps a cycle when the pump started, so a start error read there was 0 to 25.6 MHz by
       cycle. Longer free runs would have cost 3.5 to 6 times in every calibrating bench.
     - serious (the step still not pure)
     - The pump stays off, and the reference low, until the period moves less than 0.2 ps a cycle over four
       periods, and loop_start_error is read from those four with their drift printed. The closed deck's
       periods now settle within three cycles (0.04, 0.10 and 0.01 ps a cycle at tt, ss and ff after 11
       cycles), and the free runs cost about what the separate 6.5 ns runs did.
     - Loop bench: start_error_mhz (0.12, 0.20 and 4.40 MHz) and start_drift_ps_per_cycle.
   * - P13
     - The ripple row's figure is named in the locked file, so dropping the ripple bench would have left a
       binding row that cannot run.
     - serious (a locked row)
     - The lock changed with the work: ripple_jitter reads loop.ripple_jitter_pp_ps, and the project row
       vdd_bounce reads loop.vdd_bounce_mvpp over the settling's last 32 cycles.
     - signoff lock, and the two rows at every corner in CI.
   * - P15
     - From its own lock the loop still moves by about 3 ps over the 52 cycles after the stopping rule holds,
       0.8 to 1.1 ps peak-to-peak over three ripple periods, against 0.55 to 0.69 ps of ripple jitter.
     - moderate (a figure inflated by the tail)
     - The figure skips 100 ns after the ripple starts and is the peak-to-peak of the 100 MHz tone and its
       second and third harmonics, fitted together with a quadratic trend over three ripple periods.
     - `tests/test_measure.py`: a known tone alone and on an exponential tail, a factor of 2, harmonics, a
       tone at 137 MHz, and garbled or short series.

Review of the bandwidth over the specification's ranges
-------------------------------------------------------

A clean clone of 8c07f5d was read against the corners, the crossings of the specification's ranges, both
drift directions and the mismatch seeds, with the model's own functions on each condition's parameters.
The regulator's second rebuild (V10), whose start no longer blocks it, is one of the levers. The runs that
cover the cases are `make bandwidth` on two netlists at commit 21d491f (Loop model, Bandwidth over the
specification's ranges) and `signoff sim signoff/pll.toml BENCH --corner C` of the model, loop, drift,
coremc, div and vco benches at commit 7f0e8e3, the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - The locking band's gain falls with temperature about as absolute temperature rises, while a pump
       on iref alone holds Icp·R. On one gain method (B2) and the former regulator the model's bandwidth
       ran from 10.90 MHz (tt, 0.735 V, 105 degrees C) to 29.54 MHz (ss at -40 degrees C), 2.71:1 against
       the window's 2.5:1, and the seeds' mean less k*sigma read 11.00 MHz.
     - serious (yield at conditions that the specification allows)
     - Three quarters of the pump's reference is a new input, iptat (10 uA*T/298.15 K over the filter's
       resistor kind, into the pump's reference diode), and the pump's scale sits at the table's centre
       (reference diode 53 fins, code 1 at 26.0 uA up and 26.5 uA dn at tt). The rebuilt regulator took
       the seeds' bounds from 11.00 to 25.03 MHz to 13.08 to 21.32 MHz, because its smaller offset kept
       every seed on band 8. The table's centre is a scale of 1.04 (13.53 to 26.44 MHz, seeds' bounds 13.60
       and 22.31 MHz, every phase margin at 56.8 degrees or more). The built pump's code 1 current is 1.038,
       1.050 and 1.031 times the rebuilt table set's current times the blend's factor at tt, ss and ff.
     - Project rows bandwidth_slow_cold, phase_margin_slow_cold, bandwidth_fast_hot_low and
       phase_margin_fast_hot_low of the model bench, the drift rows at every corner and the coremc rows
       at tt in CI. The CI run at commit 753ec32 read 25.55 MHz and 59.7 degrees at ss and -40 degrees C,
       15.42 MHz and 64.0 degrees at ff, 105 degrees C and 0.665 V, the drift bench's 14.00 to 26.34 MHz and
       56.6 degrees, and coremc's bounds 14.58 and 21.18 MHz. At ff with passives +20% the bandwidth reads
       11.26 MHz (pending row bandwidth-passives-high).
   * - B2
     - coremc took each seed's gain from a quadratic through its secant search's runs a few mV apart near the
       lock, and the nominal from a quadratic from vmid to the window's end: seeds on band 8 read 15.88 to
       16.17 GHz/V against the nominal's 15.41 at commit 276d9a4.
     - serious (yield figures)
     - The model, drift and coremc benches take the locking band's gain from two free runs 5 mV of vctrl
       either side of the lock, whatever search found it (`Calibration.lock_tuning`). Seeds on band 8 now
       read 15.42 to 15.44 GHz/V against the nominal's 15.45 at commit 39bce31.
     - `make zero-seed`: a seed's path with no mismatch draw reproduces the model bench's band, lock voltage,
       gain, bandwidth and phase margin within the searches' resolution (Bench notes). `tests/test_extract.py`,
       `tests/test_calibrate.py` and `tests/test_coremc.py` (regula falsi and the secant search give one gain).
   * - P11
     - A pump wholly proportional to absolute temperature fails the drift bench: at ss with the codes of
       -40 degrees C at 105 degrees C the lock slides to 0.362 V, where the gain is high and the former
       regulator's pole 98.5 MHz, and the table gives 53.3 degrees there.
     - serious (a drift row)
     - The blend was chosen over the corners, the crossings, both drift directions and the seeds together,
       at blends 0, 0.5, 0.75 and 1 with each regulator. The rebuilt regulator's pole at ss and 0.36 V is
       141.9 MHz, and with three quarters of the reference from iptat the same case keeps 56.8 degrees on
       the table. A whole blend with the rebuilt regulator keeps 56.4 degrees but spans 12.81 to 26.92 MHz.
     - Row drift_phase_margin at every corner in CI, and the bandwidth table in Loop model.
   * - P14
     - A calibration of the loop gain by two counts would take about 410 ns of the 2 us lock time and know
       the gain only to 15 to 30%.
     - serious (a fallback that cannot meet the lock time)
     - Not built. The levers are the pump's reference, the regulator's pole and the pump's scale.
     - None needed, because nothing was built.
   * - B3
     - Fast devices at 105 degrees C and 0.735 V: vmid, a share of vdd, put the lock on band 2 at
       8.09 GHz/V, 11.58 MHz.
     - moderate (bandwidth row)
     - vmid divided onto a diode, 13.47 MHz.
     - Rows bandwidth_fast_hot_high, phase_margin_fast_hot_high.

Review of the ring's noise, its supply paths and the divider
------------------------------------------------------------

Three checks outside the project tested the jitter estimate, the divider's technique and its robustness on
the design of commit 753ec32. The white part of the ring's noise held, and its flicker term, the supply
path around the regulator and the divider's coupling did not. The runs that now cover each case are named
beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - N1
     - The ring's flicker was lumped into one source a stage and weighted by the sensitivity function,
       whose DC part changes sign between the edge that the PMOS sets and the edge that the NMOS sets, so
       the two independent devices cancelled. A check that froze each device's 1/f current gave a 1/f³
       coefficient about 60 times the model's at tt.
     - moderate (close-in phase noise in the datasheet)
     - Each device's flicker is weighted by its own effective sensitivity, from ngspice's per-device noise
       of the same 12-point deck, and the squares of the DC parts are summed. ring_flicker rose 71, 2300
       and 15 times at tt, ss and ff, and the 1/f³ corner at tt moved from 129 Hz to 7.8 kHz (ring
       functions at commit 8e8bab0). The flicker rests on BSIM-CMG's defaults, which the datasheet says
       beside the close-in figures.
     - `tests/test_extract.py` (two devices on opposite half cycles give the non-cancelling sum), the
       model bench's phase noise and jitter rows at every corner in CI, and doc/noise_ss.png.
   * - N2
     - The node noise was fitted from 10 kHz to 100 MHz, but the band switches' channel noise reaches the
       nodes through the band capacitors and rises with frequency (1.13 times at f0, 1.4 to 2.4 times at 2
       to 5 f0 at tt).
     - minor (0.6 to 1 dB of white phase noise)
     - The sweep reaches 100 GHz, and each device's density is read at f0 to 8 f0, weighted by the power of
       that harmonic of its effective sensitivity. L(1 MHz) of the ring at tt moved from -83.9 to -83.2
       dBc/Hz.
     - `tests/test_extract.py` (a flat density gives the former figure) and `make ringnoise` (N3).
   * - N3
     - The project had no transient check of its white phase noise.
     - moderate (the estimate stood unchecked)
     - `make ringnoise`: seeded B sources on every stage device, sized from a `.noise` grid over vgs and vds
       at the instantaneous bias, and constant sources on the stage resistors and the switched-in band
       switches, eight runs of 1200 cycles a corner. It read -83.53, -79.49 and -86.77 dBc/Hz at tt, ss
       and ff against the model's -83.20, -79.45 and -86.44 (README, Phase noise).
     - `make ringnoise` at commit e86d890 (not in CI), and `tests/test_ringnoise.py`.
   * - N4
     - The band switches' gates follow vdd below 4 MHz, and only 100 MHz ripple was benched, where the loop
       no longer matters.
     - serious (ripple jitter at 2 to 5 MHz)
     - The model bench measures the supply paths (one `.ac`) and the static sensitivities (three short free
       runs) and gives the ripple jitter over 1 to 100 MHz. It reads 5.58 ps at 2.8 MHz at tt (model
       bench at commit 9280bd4) against 3 ps, through the band gates, and the model's 100 MHz figure reads
       48 to 76% below the transistors'. A Cband of 40 pF was tried on the model's functions alone and not
       taken, because its settling reaches into the band search. `make ripple-sweep` has not run.
     - Rows ripple_sweep_jitter and ripple_model_agreement at every corner in CI, both open in
       signoff/pending, and the pending row ripple-sweep-run.
   * - N5
     - The divider's 2 fF coupling capacitors pass 0.71 to 0.74 of the swing, and 1.5 to 3 fF of wiring on
       those nets would cut it below the version that failed.
     - moderate (division range after layout)
     - With 2 fF more on each of the four coupled nets the div bench keeps 4.5 to 8 GHz after trim at every
       corner (f_max 19.58, 12.39 and 24 GHz or above at tt, ss and ff), so the coupling is unchanged. The
       splitter's coupled input was not loaded in this study.
     - `make divider-study` at commit b811b2e (datasheet, Divider technique), with `--at cdivclk=2f` on the
       div bench. Pending row splitter-coupling-load.
   * - N6
     - The divider oscillates on its own with the ring stopped, so a stopped ring still gives a div_clk, and
       the load modulation is what makes it divide.
     - serious (a stopped ring passed the band search at ss)
     - With the tap held, div_clk ran at 0.389 to 0.509 GHz over trim_p 0 to 3 at ss, the trim took trim_p
       1 and the band search read 34 at every band and ended inside its limits. The search now fails when
       its first two trials, four bands apart, count within one of each other. With the load gates tied to
       vb_p the divider divides nowhere from 0.5 to 30 GHz at tt and ss, and with modulation from 1.0 to
       22.9 GHz at tt.
     - The logic bench's stopped-ring case at every trim code's held-tap rate (`signoff sim ... logic` at
       commit 09e7b3e, 57 cases), `tests/test_rules.py`, and `make divider-study` (datasheet, Divider
       technique).
