# The logic through the stock OpenROAD flow

The control logic (top module `mdll_logic`, every module in `rtl/`) is taken from RTL to a routed
layout on sky130hd (sky130_fd_sc_hd) by the kit's stock OpenROAD flow (ORFS under `$FLOW_HOME`).
`flow/run.py` runs the flow unchanged from its own files in `flow/`, then times the routed design
once for each Liberty library and prints the figures that the flow bench's rows judge.

## Running it

You run it with `make flow` (work folder `build/flow`) or as the bench `flow` of
`signoff/gavotte.toml` (`signoff sim signoff/gavotte.toml flow`, work folder `flow/` in the run
folder). Every run starts from an empty work folder, and nothing is written under `$FLOW_HOME`
(the script fails if a file there changed during the run). `FLOW_CORES` sets OpenROAD's threads.
It is 1 by default, and CI should keep 1, because the bench takes one of signoff's slots.

| file | contents |
|---|---|
| `flow/config.mk` | the design's ORFS settings |
| `flow/mdll_logic.sdc` | clocks, clock groups, derates, drive, load and port budgets |
| `flow/post_cts.tcl` | sources the SDC again once the tree is built, then repairs timing |
| `flow/corner_timing.tcl` | times the routed design at one library |
| `flow/report.py` | reads the figures from the flow's reports |

## Settings

| setting | value | reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the package import in module headers |
| `CORNERS` | slow_hot slow_cold fast_cold fast_hot | repair against all four libraries |
| slow_hot Liberty | ss, 100 C, 1.60 V | below the 1.71 V minimum supply |
| slow_cold Liberty | ss, -40 C, 1.60 V | the same supply, where cold is the slower |
| fast_cold Liberty | ff, -40 C, 1.95 V | above the 1.89 V maximum supply |
| fast_hot Liberty | ff, 100 C, 1.95 V | the same supply, hot |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 0.1 ns | |
| `ADDER_MAP_FILE` | empty | the kit's adder cells are too slow at the slow corner |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | port budgets follow the tree |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40 %, 0.60 | |

Synthesis maps at the platform's typical library. Placement, clock tree and routing repair
against the four libraries together.

The kit has no sky130_fd_sc_hd library at 105 C, and none at 1.71 V. Its ss libraries are given
at 1.40 V and 1.60 V at 100 C, and from 1.28 V to 1.76 V at -40 C, so the slow corner is taken
at 1.60 V, the highest supply below the minimum at both ends of the kit's temperature range. At
1.60 V the -40 C library is the
slower for most cells (temperature inversion), so it sets most slow paths, and the 100 C library
stands in for the hot end of the range, 5 C short of it. Both are judged, because some arcs are
still the slower hot (the falling output of inv_1, nand2_1 and a222oi_1, for example). On the
fast side, both ff libraries at 1.95 V are judged for the same reason.

## Constraints

| clock | port | period | source |
|---|---|---|---|
| clk_ref | `clk_ref_i` | 10 ns | the 100 MHz reference |
| clk_ckd | `clk_ckd_i` | 5 ns | the ring's fastest band at 1.2 V and ff, 1579.2 MHz (run R), divided by 8 (5.07 ns), rounded down |

The two clocks are declared asynchronous. Every crossing goes through the two-flop
synchronisers or the Gray count. A derate of 5 % is set early and late on cell and net delays.
Inputs and outputs are budgeted at 30 % of their clock's period (at least 0 ns for hold) against
the mean clock arrival at the registers (`at_mean_arrival` of signoff's `sdc.tcl`), so that the
budgets follow the built tree. Every output is timed against REF, and the five that the CKD
watchdog forces (`align_o`, `inj_o`, `hold_o`, `locked_o`, `lol_o`) against CKD too. Inputs are
driven by `sky130_fd_sc_hd__buf_2`, and every output carries 20 fF.

## Figures

The slacks are read from one openroad session for each library, with only that library
loaded, on the routed design with its extracted parasitics (`6_final.spef`) and the SDC that
the flow wrote last (`6_final.sdc`). Each is the worst over every path of both clocks, recovery
and removal included. `flow.setup_slack_slow_ns` and `flow.hold_slack_slow_ns` are the worse
of the two ss libraries, and the fast figures the worse of the two ff libraries. The bench prints
each library's own slacks too (`flow.setup_slack_slow_cold_ns` and so on). The derate is read
back from that SDC. Route violations are the detailed router's DRC errors plus the nets that
still break the antenna rule after its repair.

| figure | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|
| worst setup slack (ns) | 0.4389 | 0.1972 | 2.3994 | 2.3816 |
| worst hold slack (ns) | 0.2954 | 0.1592 | 0.1101 | 0.1349 |

| figure | value |
|---|---|
| `flow.route_violations` | 0 |
| `flow.setup_slack_slow_ns` | 0.1972 (slow_cold) |
| `flow.hold_slack_slow_ns` | 0.1592 (slow_cold) |
| `flow.setup_slack_fast_ns` | 2.3816 (fast_hot) |
| `flow.hold_slack_fast_ns` | 0.1101 (fast_cold) |
| `flow.derate_pct` | 5 |
| logic cells (no fill or tap cells) | 1658 |
| their area | 16126 um2 |
| CPU time (one thread) | 404 s |
| wall time | 404 s |

These come from run h/flow_x (`signoff sim signoff/gavotte.toml flow --out build/flow_x` on
commit e025bc2, routed and extracted). The worst setup path is the combinational register
read-back at slow_cold, from `reg_addr_i` through the read multiplexer to `reg_rdata_o` within
the 40 % of the REF period that the port budgets leave. The tightest of the CKD watchdog's
forced outputs is `inj_o`, with 0.27 ns at slow_cold. Before the flow repaired against the
-40 C library, 40 endpoints missed setup there (flow-slow-cold.md). The worst hold is the reset
release into the trim counter at fast_cold. The flow's own last report, with the four libraries
in one session, gave 0.162 ns of setup and 0.101 ns of hold (6_report).

Most of the time goes to routing (90 s global, 226 s detailed). The detailed router's pin
access runs twice, for the global router and again for itself. The four timing sessions take
about 8 s each. The detailed router peaked at 643 MB, and run flow, with two libraries, peaked at
1.3 GB for all processes together.
