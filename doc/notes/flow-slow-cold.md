# Flow: setup misses at ss, -40 C

**Seen.** The routed design of a clean-clone CI run's flow bench, timed by `flow/corner_timing.tcl`
at each of the kit's sky130_fd_sc_hd libraries, met setup by 0.132 ns at ss 100 C 1.60 V and
missed it by 0.507 ns at ss -40 C 1.60 V. Hold was met by 0.140 ns at ff -40 C 1.95 V and by
0.152 ns at ff 100 C 1.95 V. The flow then repaired and timed ss at 100 C only, so its rows
read the 0.132 ns and passed.

Scratch run flow_before repeated it: `flow/run.py` on a copy of commit 85968c8 (the flow with
its two corners) with this change's `flow/run.py` and `flow/report.py`, so that the routed design
is timed at all four libraries (work folder /tmp/flow_before/build/flow). It gave the same
figures to 0.1 ps:

| library | setup slack (ns) | hold slack (ns) |
|---|---|---|
| ss, 100 C, 1.60 V | 0.1323 | 0.3516 |
| ss, -40 C, 1.60 V | -0.5070 | 0.2067 |
| ff, -40 C, 1.95 V | 2.2998 | 0.1401 |
| ff, 100 C, 1.95 V | 2.2922 | 0.1524 |

At ss -40 C, 40 endpoints missed setup, with a total of -8.20 ns. The worst is in the REF
domain, from the sequencer's timer (`u_sequencer.timer_q[0]`) through its decode, a chain of
or4_1, or3_1, or4_4 and or3_1, to the trim's `last_early_q` (-0.51 ns). The register read-back
to `reg_rdata_o[7]` missed by 0.46 ns and the band search's `count_low_o[6]` by 0.40 ns. In the
CKD domain, the watchdog's lost flag into `locked_o` missed by 0.05 ns only, so the -0.507 ns
belongs to the REF-domain decode and not to the watchdog's output.

**Cause.** At 1.60 V the ss cells are slower cold than hot (temperature inversion), and the OR
gates most of all, because their pull-up is a stack of pfets. On the worst path, or4_1 takes
1.65 ns cold against 1.50 ns hot, or4_4 1.45 ns against 1.08 ns and or3_1 1.05 ns against
0.92 ns. The data delay from the timer's clock pin to the trim's D pin grows from 8.66 ns to
9.89 ns, and the clock to the timer arrives 0.17 ns later. The flow repaired against the
100 C library alone, where that path had 0.81 ns of slack, so it left the small OR gates in
place. The kit has no ss library at 105 C or at 1.71 V, and the one at -40 C and 1.76 V is
above the minimum supply, so ss at -40 C and 1.60 V is the library that stands for the cold end
of the slow corner.

**Fix.** The flow repairs against four libraries together: `CORNERS = slow_hot slow_cold
fast_cold fast_hot`, with ss at 100 C and -40 C at 1.60 V and ff at -40 C and 100 C at 1.95 V
(`flow/config.mk`). `flow/run.py` times the routed design at each library alone, and
`flow.setup_slack_slow_ns` and `flow.hold_slack_slow_ns` read the worse of the two ss
libraries, the fast figures the worse of the two ff libraries. The bench prints each library's
own slacks too. Repair closed every path, so the logic was not changed. After the clock tree,
`repair_timing` found 22 setup misses over the four libraries (worst -0.804 ns), resized 66
cells and added 3 buffers, and left a worst slack of +0.070 ns (log 4_1_cts of run h/flow_x).

**Runs.** Run h/flow_x is `signoff sim signoff/gavotte.toml flow --out build/flow_x` on commit
e025bc2. Every row of the bench is met:

| library | setup slack (ns) | hold slack (ns) |
|---|---|---|
| ss, 100 C, 1.60 V | 0.4389 | 0.2954 |
| ss, -40 C, 1.60 V | 0.1972 | 0.1592 |
| ff, -40 C, 1.95 V | 2.3994 | 0.1101 |
| ff, 100 C, 1.95 V | 2.3816 | 0.1349 |

No endpoint misses at any library, and the four timing reports list no slew, capacitance or
fanout violator. The router left 0 violations. The worst setup path at ss -40 C is now the
register read-back to `reg_rdata_o[7]`. The timer decode into `last_early_q` has 0.55 ns of
slack there, `locked_o` from the watchdog 0.51 ns, and `inj_o`, the tightest CKD output,
0.27 ns. The logic grew from 1618 to 1658 cells and from 15612 to 16126 um2. The bench took
404 CPU-seconds on one thread, against 340 s for run flow_before.
