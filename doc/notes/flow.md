# The logic through the stock OpenROAD flow

The control logic (top module `mdll_logic`, every module in `rtl/`) is taken from RTL to a routed
layout on sky130hd (sky130_fd_sc_hd) by the kit's stock OpenROAD flow (ORFS under `$FLOW_HOME`).
`flow/run.py` runs the flow unchanged from its own files in `flow/`, then times the routed design
once for each corner and prints the figures that the flow bench's rows judge.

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
| `flow/corner_timing.tcl` | times the routed design at one corner |
| `flow/report.py` | reads the figures from the flow's reports |

## Settings

| setting | value | reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the package import in module headers |
| `CORNERS` | slow fast | repair against both corners |
| slow Liberty | ss, 100 C, 1.60 V | below the 1.71 V minimum supply |
| fast Liberty | ff, -40 C, 1.95 V | above the 1.89 V maximum supply |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 0.1 ns | |
| `ADDER_MAP_FILE` | empty | the kit's adder cells are too slow at the slow corner |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | port budgets follow the tree |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40 %, 0.60 | |

Synthesis maps at the platform's typical library. Placement, clock tree and routing repair
against the slow and fast libraries together.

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

The slacks are read from one openroad session for each corner, with only that corner's Liberty
loaded, on the routed design with its extracted parasitics (`6_final.spef`) and the SDC that
the flow wrote last (`6_final.sdc`). Each is the worst over every path of both clocks, recovery
and removal included. The derate is read back from that SDC. Route violations are the
detailed router's DRC errors plus the nets that still break the antenna rule after its repair.

| figure | value |
|---|---|
| `flow.route_violations` | 0 |
| `flow.setup_slack_slow_ns` | 0.1323 |
| `flow.hold_slack_slow_ns` | 0.3516 |
| `flow.setup_slack_fast_ns` | 2.2998 |
| `flow.hold_slack_fast_ns` | 0.1401 |
| `flow.derate_pct` | 5 |
| logic cells (no fill or tap cells) | 1618 |
| their area | 15612 um2 |
| CPU time (one thread) | 415 s |
| wall time | 453 s |

These come from run flow (`signoff sim signoff/gavotte.toml flow`, routed and extracted). The
worst setup path at the slow corner is the combinational register read-back, from `reg_addr_i`
through the read multiplexer to `reg_rdata_o` within the 40 % of the REF period that the port
budgets leave. The worst hold is at the fast corner. The flow's own last report, with both
corners in one session, gave the same worst setup slack and 0.1306 ns of hold (6_report).

Most of the time goes to routing (94 s global, 274 s detailed). The detailed router's pin
access runs twice, for the global router and again for itself, about 80 s each on one thread.
The peak memory of the run, all processes together, was 1.3 GB.
