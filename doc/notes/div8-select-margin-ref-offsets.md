# div8: select margin with REF either side of FB

**Seen.** The div bench now reads select_margin in five windows at 640 and at 800 MHz. The
window of REF edge 1 follows the restart after the wait for REF's first edge and is read as it
comes. Edges 2 and 3 are placed on FB by the two calibration passes, edge 4 comes 35 ps before
its calibrated time and edge 5 comes one calibrated period plus 25 ps after edge 4. The offsets are measured in each
window (REF's rise minus the natural FB rise at the multiplexer inputs). With the cells
unchanged, select_margin is missed at ss (runs h/div6_tt, h/div6_ss, h/div6_ff, schematic):

| corner | REF lead, edge 4 | REF lag, edge 5 | restart offset (640 / 800 MHz) | select_margin | set by |
|---|---|---|---|---|---|
| tt | 33.6 / 31.6 ps | 27.7 / 31.2 ps | +16.9 / +6.6 ps | 198.8 ps | SELB's fall to REF's rise, edge 4, 800 MHz |
| ss | 29.3 / 25.4 ps | 35.3 / 36.7 ps | -20.4 / -38.3 ps | 70.9 ps | SELB's fall to REF's rise, restart window, 800 MHz |
| ff | 33.6 / 33.7 ps | 26.1 / 26.4 ps | +67.1 / +36.9 ps | 264.3 ps | SEL's fall after FB's rise, edge 4, 800 MHz |
| ss, -40 C | 32.1 / 25.6 ps | 31.1 / 27.6 ps | -7.9 / -24.2 ps | 43.9 ps | SELB's fall to REF's rise, edge 4, 800 MHz |

Before this change the bench read edges 2 and 3 alone and gave 224.0, 102.4 and 294.2 ps (runs
h/div5_tt, h/div5_ss, h/div5_ff). The crossing at ss, -40 C (run h/div6_ss_m40) is not a
sign-off corner, and there the same two windows read only 67.1 and 70.5 ps at 800 MHz, so the
row is missed in the cold without any offset. a at 800 MHz is 96.2 ps there, against 142.5 ps
at ss, 105 C.

**Cause.** At ss, 800 MHz every window is set by SELB's fall to the end of the both-low window,
which is REF's rise when REF leads. SELB falls three gates after PH4 and about 35 ps after SEL
(design note "div8: select margin under 100 ps at ss, and one extra edge at every corner"), so
its margin drops one for one with REF's lead. In run h/div6_ss at 800 MHz it reads:

| REF minus FB | margin |
|---|---|
| +36.7 ps (edge 5) | 106.9 ps |
| +6.0 ps (edge 3) | 107.2 ps |
| -5.2 ps (edge 2) | 102.4 ps |
| -25.4 ps (edge 4) | 82.8 ps |
| -38.3 ps (edge 1, restart) | 70.9 ps |

A lagging REF costs nothing, because SEL's fall, SELB's rise and the end of the both-high window
all follow the injected edge. The restart window leads by more than the set offset at ss,
because the ring's eight cycles after the long wait for REF's first edge run long there. At tt
and ff they run short, and REF lags in that window.

**Fix.** None is in the cells. At ss, 105 C SELB must fall at least 29 ps sooner at 800 MHz,
with SEL where it is. The three attempts recorded so far did not give that. Two sizings of WO and
SELB gained nothing (the design note named above), and SELB from PH0 in two gates (design note
"div8: SELB from PH0 in two gates") is not in the cells. Note that with SELB ahead of
SEL, SEL's rise would set the restart window instead, at a minus the lead. That is about
142.5 - 38.3 = 104 ps from run h/div6_ss, an estimate from its figures and not a simulation.
At ss, -40 C a alone is under 100 ps, so no change to SELB can meet the row there, and no
fourth attempt was run. SEL itself must open earlier in the cold without opening
earlier at ff, where div_window_quarter is already missed. A select timing that tracks the
ring, as the design note "div8: a/T and b - a across the corners with the present select
timing" describes, is the route that would also cover div_window_quarter and div_b_minus_a.

**Bench.** The shifts of edges 4 and 5 differ because REF still lags FB by 0.5-6.0 ps at
edge 3 after the calibration, and at ss the ring's cycles after an early edge run short, which
adds 10-12 ps to edge 5's lag. The bench prints each window's offset and margin, with the edge
that sets it, and the figures ref_lead_ps and ref_lag_ps (the smaller of the 640 and 800 MHz
runs). margin_ps reads -1000 ps if either is under 20 ps or a window is missing. The other div
rows read as in runs h/div5_* at every corner (the table in the design note "div8: the div bench
from an operating point"), and at ss as in run base_ss to the last digit printed.

The bench took 6.7, 7.4 and 10.2 CPU-minutes at ss, tt and ff and 9.1 at ss, -40 C (runs
h/div6_ss, h/div6_tt, h/div6_ff and h/div6_ss_m40, beside other runs), against 5.8 CPU-minutes
for the bench before the change at ss (run base_ss, the same cells).

All figures in this note are from the schematic.
