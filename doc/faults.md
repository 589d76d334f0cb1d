# Planted faults

Each fault is a patch under `tests/faults/`, whose first lines say that it is a deliberate test bug.
`signoff run` applies each to a copy of the project, runs the row that it names at every corner of that
row, and requires the row to fail. The pump's fault names bandwidth_typical, a project row that holds the
bandwidth row's 12 to 30 MHz at tt alone, so the fault stage reruns one model bench where the row at every
corner took three in turn (about 12 minutes of CI's wall time at commit 8ac9739). In the CI run at commit 9364c49 all four were caught.

| Fault | Slip | Row | Figure in the faulted copy |
|---|---|---|---|
| pump_reference_doubled | the pump's reference device has twice its fins, so every pump current halves | bandwidth_typical (model) | 8.15 MHz at tt against 12 (8.13 and 11.72 MHz at ss and ff when the row was bandwidth) |
| band_capacitor_digit | the largest band capacitor at the ring's tap is 8 fF for 80 fF | out_low_fast_hot | 5.47 GHz against 5.2 |
| band_search_no_final_count | the band search skips its count at the final band (design review R7) | logic_bench | 29 failed checks |
| flow_die_too_small | the logic's floorplan is drawn for 300% utilization for 30% | flow_utilization | 321% against 100% |

Two slips aimed at the vco bench were tried before one was kept, and passed its rows (doc/failures.rst).
