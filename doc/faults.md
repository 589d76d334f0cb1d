# Planted faults

Each fault is a patch under `tests/faults/`, whose first lines say that it is a deliberate test bug.
`signoff run` applies each to a copy of the project, runs the row that it names at every corner of that
row, and requires the row to fail. The pump's fault names bandwidth_typical, a project row that holds the
bandwidth row's 12 to 30 MHz at tt alone, so the fault stage reruns one model bench where the row at every
corner took three in turn (the fault stage took 266 s of CI's wall time at commit a521e8d, against 730 s at
commit 8ac9739). In the CI run at commit a521e8d all four were caught, with the figures below.

| Fault | Slip | Row | Figure in the faulted copy |
|---|---|---|---|
| pump_reference_doubled | the pump's reference diode has twice its fins, so every pump current halves | bandwidth_typical (model) | 9.11 MHz at tt against 12 (CI run at commit 753ec32) |
| band_capacitor_digit | the largest band capacitor at the ring's tap is 8 fF for 80 fF | out_low_fast_hot | 5.45 GHz against 5.2 |
| band_search_no_final_count | the band search skips its count at the final band (design review R7) | logic_bench | 40 failed checks |
| flow_die_too_small | the logic's floorplan is drawn for 300% utilization for 30% | flow_utilization | 318% against 100% |

Two slips aimed at the vco bench were tried before one was kept, and passed its rows (doc/failures.rst).
