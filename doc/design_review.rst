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
     - The model bench, not built yet, prints bandwidth and phase margin at every corner.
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
     - Ripple bench, not built yet. The difference measurement (edge_difference) and its test exist.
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
     - pll_pfd makes phase_bad. The logic bench cases come with the logic.
   * - R6
     - vmid from an iref-scale mirror settles in 0.17 to 1 us, so trim starts 200 mV low at ss.
     - serious (wrong trim window and band at ss)
     - A unity-gain buffer on vmid drives the C1 node through a transmission gate during preset only.
     - Start-up run of bias, filter and preset at ss (make startup), recorded in the README.
   * - R7
     - The binary band search never counts the band it lands on, so the limit check judges the wrong band.
     - serious (no lock at an end band)
     - One more count at the final code.
     - Logic bench cases with the band at 0, at 15 and out of reach, with the logic.
   * - R8
     - Eight mismatch seeds at 4 min each and repeated sweeps in the loop bench overrun 30 minutes of CI.
     - moderate (CI time)
     - The mismatch seeds run in parallel workers, and the loop bench measures only what it needs.
     - CPU time of the loop bench is recorded in the README.
   * - R9
     - The filter resistor alone gives 1.1 to 1.8 ps rms against 0.6 ps budgeted for three sources.
     - moderate (jitter margin)
     - Budget carried at 1.6 ps for 3.3 kOhm. Halving R with doubled Icp, C1 and C2 is the lever.
     - Jitter by source from the model, not built yet.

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
     - Pending (temp-drift) until the vco and div benches exist.
   * - S3
     - The div benches may search both trim codes and find one that covers 4.5 to 8 GHz, which the logic
       would never set, so the delivered part misses the range after trim.
     - serious (divider rows)
     - The div and divmc benches choose the code by the logic's rule (register trim_n, the corner's band 8
       frequency at vmid, the centre of the working trim_p run) and measure both edges at that code.
     - Pending (div-trim-rule) until those benches exist.
