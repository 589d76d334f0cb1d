# Logic flow

`pll_ctrl` is placed and routed by the stock OpenROAD flow scripts for asap7 (`$FLOW_HOME`), driven by
`flow/config.mk` and the constraints `flow/pll_ctrl.sdc`. Yosys reads the SystemVerilog through the flow's
slang front end and maps to the slow library (CORNER = WC). Repair and the flow's own timing see both the
slow and the fast library (CORNERS = slow fast), with a setup and a hold margin of 20 ps. The core is at 30%
utilization and 40% placement density, routed on M2 to M7, and every step runs on four threads, which
signoff does not count, to keep the router's wall time near a quarter of its CPU time.
The detailed router takes the access points that global routing stored and stops after 20 iterations.

| Constraint | Value |
|---|---|
| ref_clk | 2500 ps |
| div_clk | 1250 ps, because the band search runs the ring up to 11.9 GHz at ff (743 MHz divided) |
| uncertainty | 50 ps setup, 10 ps hold |
| derate | 0.95 early, 1.05 late, on cells and nets |
| ports | 500 ps into and out of ref_clk, BUFx2 drive, 2 fF load |
| rst_n | false path, because it is released into ref_clk through reset_sync and into the div_clk counter unsynchronised on purpose |
| Gray count into ref_clk | at most 1250 ps without clock latency, no hold check |

The flow bench (`benches/flow.py`) runs the flow into `orfs/` of its run folder up to the floorplan, and
prints the floorplan's utilization (row flow_utilization). Above 100% placement would refuse the core, so
the bench stops there with that figure alone. Otherwise it runs on to the final report,
whose RCX extraction writes the SPEF. It then loads the routed block into OpenROAD once with the slow
library alone and once with the fast one (`flow/sta.tcl`), reads the written constraints and the SPEF,
sets the 5% derate and reports the worst path of every path group for setup and for hold, the total power
and the core area. `pamring/flow.py` reads those reports and the router's violations from its metrics.
The bench exits non-zero when the flow stops or a report is missing or unreadable. Power uses OpenSTA's
default switching activity, and `power_mw` is the higher of the two libraries.

| Figure | Slow library (SS, 0.63 V, 100 °C) | Fast library (FF, 0.77 V, 25 °C) |
|---|---|---|
| setup slack, worst path group | 0.391 ns | 0.947 ns |
| hold slack, worst path group | 0.054 ns | 0.019 ns |
| total power | 0.329 mW | 0.537 mW |

These figures come from the flow bench of the clean-clone CI run at commit 4bbc28d (1215 CPU-seconds on four
threads), where the block has 2151 cells after synthesis (298 µm²) and a core of 986 µm² with no
detailed-route violations. At commit f022001 `signoff sim signoff/pll.toml flow` gave 0.436 ns of setup slack
at the slow library (ref_clk, scan to band), 2122 cells, 2458 nets and a die of 1259 µm², with the router at
0 violations in its fourth iteration (419, 49, 11, 0), in 1079 CPU-seconds. Before the watchdog and the
residual limit, at commit 47869f9, the block had 2069 cells and 0.682 ns of setup slack at the slow library
(div_clk). A first cut of the running mode count, with the comparisons on the count's own path, missed setup
at the slow library by 0.404 ns at commit 729c3cc, so each count is now ranked from its register a cycle
after it is stored.

The trim counts are kept as a ring of 16 registers with the scanned code at its head, so the accept test
and the read of the scanned count are built once. Each new count is compared with the counts already in the
ring, which gives the most common count without a pass of its own. The counts and the sequencer's working
registers (timer, snapshot, search bit, run and match counters) carry no reset, because every step writes
them before it reads them and none is read back, and the mode compares only the counts that the present
trim has stored. The logic bench still passes with no unknown output after reset.

At commit 47869f9 the flow took 1524 CPU-seconds (25 CPU-minutes) and about 10 minutes of wall time, summed
from its step logs. Detailed routing took 1081 of them and global routing 158. The 3605-cell netlist took about 2300
CPU-seconds on one thread, 1846 of them in detailed routing of 4232 nets. In the CI run at commit 9364c49
the flow bench took 1591 CPU-seconds with the same figures. The plan's 6 CPU-minutes are not met (pending
row flow-cpu).

![Routed M2 to M7 of pll_ctrl from the flow's GDS](pll_ctrl_layout.png)

The picture is drawn by `make layout` (`flow/layout.py`, KLayout in batch) from the GDS that the flow's
own stream step writes. The one here was drawn by `flow/layout.py` from the flow bench's run at commit f022001, after the flow's own
`do-gds` step had streamed that run's routed block.

The layout fault `tests/faults/flow_die_too_small.patch` draws the floorplan for 300% utilization. In a
copy of commit fd6cb27 with the patch, `signoff sim` of the flow bench printed core_utilization_pct = 322
and missed the row flow_utilization, in about a minute. An earlier fault that wrote the div_clk period as
125 ps was caught by setup_slow (−0.437 ns), but only after the whole flow had run again (2368
CPU-seconds), so it was replaced.
