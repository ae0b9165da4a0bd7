# div8: the div bench from an operating point

**Seen.** The div bench took 1945 CPU-seconds and 3.2 GB at tt (run before/div_tt, schematic),
about a sixth of the sign-off's time. Every transient started from a supply ramp, the ring
began about 7 ns later and its period settled over 20-30 ns, so each of the ten transients spent
about 30 ns before REF. Every node was saved. div_early_ref_edges read 1 at every corner. At ss
the extra edge was traced to the multiplexer output rising to 0.84 V during the ramp (design
note "div8: SELB from PH0 in two gates"), not to the scenario.

**Change.** Every transient now starts from an operating point with the supply on. The ring is
held at one edge by `.ic` and released at t = 0, and it runs at its settled period from its
second cycle (tt, band 0 at 1.05 V: 928 ps, then 881-883 ps). The counter starts in a set state,
0000 in the map and ALIGN runs and 0011 with INJ high in the injected runs, so the first window
opens in the ring's first cycle and REF's first edge is injected. The bench saves only the
nodes it reads, runs at reltol 1e-3, maps the bands in 4.5 ns segments and runs the 0.65 V map
only when a target needs it. The ALIGN runs take a time step of a fiftieth of the ring period,
because they read counts and an exit in ns.

**Operating point traps.**

| trap | seen | fix |
|---|---|---|
| PH6 is high with the ring held, so ALIGN's flops keep their master latch, not the slave | scratch run dbga, ss: AL rose at 0.8 ns, loaded 0001 and set W, and the first CKD period held 6 ring cycles (ckd_ratio 6) | `.ic` on the master latches of both ALIGN flops (dbg2a, ss: CKD every 8 cycles from 4.47 ns) |
| one calibration pass overshoots | scratch run dbg2b, ss, 800 MHz: REF led FB by 72 ps at the third edge, and after the correction REF lagged by 25-31 ps in every measured window | a second calibration pass at the corrected period (run div3_ss: -72.1 ps, then 24.7 ps) |

The ring's 8 cycles after an injection depend on REF's lead at that injection, so a single
correction does not land on FB. The loop closes this by its later updates, and the bench now does
it in a second pass (at 640 and 800 MHz; the 880 MHz run reads only counts and a).

For the same reason the window of REF's second edge, which follows the restart after the short
wait for REF's first edge, meets REF about 40 ps earlier than the later windows (dbg2b, ss: REF
minus FB -13.1 ps at edge 1 against 24.7 and 31.5 ps at edges 2 and 3). It set select_margin at
70.9 ps in run div3_ss. The bench measures it as it comes, together with windows where REF leads
and lags FB by 25-37 ps, and select_margin is the least of them (run h/div6_ss: 70.9 ps again,
REF 38.3 ps ahead of FB in that window; design note "div8: select margin with REF either side
of FB"). The other window figures still come from edges 2 and 3, each after an injection that
met FB.

| trap | seen | fix |
|---|---|---|
| ALIGN runs cut to 3.5 REF periods | run div3_ff: AL fell two REF periods after ALIGN (its flops clock on PH6 of the aligned ring), the exit came 0.70 periods later and the next window fell after the run's end (div_align_timeout 0) | the runs end in the fifth REF period again, as before |

**reltol.** The same deck at tt with reltol 1e-4 (run t1r4_tt) and 1e-3 (run t1_tt) gave the same
verdict on every row. The figures differed by 0.8 ps (select_margin), 2.8 ps (div_b_minus_a),
1.3 ps (div_fall_after_fb), 0.0008 (div_window_quarter) and 7.3 ps (div_late_win_close, 625 ps
limit), at 1016 against 563 CPU-seconds.

All figures in this note are from the schematic. The scratch runs are copies of the div bench
cut to one transient.

**Result.** Runs div5_tt, div5_ss and div5_ff (schematic, the present cells) against the
untouched bench at tt (run before/div_tt):

| row | before, tt | tt | ss | ff |
|---|---|---|---|---|
| divider_count, div_ckd_ratio | 8, 8 | 8, 8 | 8, 8 | 8, 8 |
| select_margin | 222.9 ps | 224.0 ps | 102.4 ps | 294.2 ps |
| div_early_ref_edges | 1 | 0 | 0 | 0 |
| div_window_quarter | 0.254 | 0.254 | 0.192 | 0.306 |
| div_b_minus_a | 4.6 ps | 6.3 ps | 207.3 ps | -172.2 ps |
| div_fall_after_fb | 234.3 ps | 238.6 ps | 367.1 ps | 220.6 ps |
| div_late_win_close | 378.8 ps | 385.0 ps | 545.9 ps | 268.6 ps |
| div_timeout (gap) | 1 (21.45 ns) | 1 (21.46 ns) | 1 (28.21 ns) | 1 (16.07 ns) |
| div_slip, div_late_ref, div_align_timeout | 1 | 1 | 1 | 1 |
| div_align_exit | 0.068 | 0.069 | 0.088 | 0.697 |
| CPU-minutes | 32.4 | 6.7 | 7.2 | 10.5 |

With the scenario started from its operating point, the multiplexer output makes no runt and no
unpaired crossing at any corner, and every window counts 8. select_margin at ss is 5.7 ps over
its limit, and it moves by tens of ps with REF's offset from FB, so it rests on the calibration.
These select_margin figures come from edges 2 and 3 alone. Read in the restart window and with
REF either side of FB, the row gives 198.8, 70.9 and 264.3 ps at tt, ss and ff (runs h/div6_*),
and every other row in the table reads the same.
