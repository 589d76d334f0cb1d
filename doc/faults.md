# Planted faults

Each fault is a patch under `tests/faults/`, whose first lines say that it is a deliberate test bug.
`signoff run` applies each to a copy of the project, runs the row that it names at every corner of that
row, and requires the row to fail. In the CI run at commit 9364c49 all four were caught.

| Fault | Slip | Row | Figure in the faulted copy |
|---|---|---|---|
| pump_reference_doubled | the pump's reference device has 44 fins for 22, so every pump current halves | bandwidth (model) | 8.15, 8.13 and 11.72 MHz at tt, ss and ff, against 12 |
| band_capacitor_digit | the largest band capacitor at the ring's tap is 8 fF for 80 fF | out_low_fast_hot | 5.47 GHz against 5.2 |
| band_search_no_final_count | the band search skips its count at the final band (design review R7) | logic_bench | 29 failed checks |
| flow_die_too_small | the logic's floorplan is drawn for 300% utilization for 30% | flow_utilization | 321% against 100% |

Two slips aimed at the vco bench were tried before one was kept, and passed its rows (doc/failures.rst).
