# div8: SELB from PH0 in two gates (third select-margin attempt)

**Seen.** Run A gave select_margin 96.7 ps at ss, against the specification's 100 ps. SELB fell
34-37 ps after SEL rose, three gates after PH4 (WB, WO, SELB) against SEL's two (PG, SEL), and
its margin to the earlier rise of REF and FB set the row (design note "div8: select margin under
100 ps at ss, and one extra edge at every corner", section Which margin is smallest).

**Design.** SELB now has its own two-gate path from PH0, the tap of m. PH0 falls as PH4 rises
(PH4 is the tap of mn), and at ss it falls about 100 ps sooner, because PH4 carries the WB and PG
gates. The first gate is X = !PH0 & EN & (W7 | X) | H | V and the second is the SELB inverter
(SELB = !X). X repeats the window that WO holds. H and V keep the FB-side hold and the forced
window as before, through their own inverters (HX, VB), so that the SEL gate's hold timing is
unchanged. WO now drives only WIN and SLIP.

The window enable needs its own flop. W rises 570-610 ps after PH0 rises at ss, up to 70 ps
after PH0 falls, so a gate that waits for W opens late. W7 registers the same S6 decode one
stage earlier, on PH7, and X holds itself through SELB once set, because W7 falls again inside
the window while the ring may still be waiting for REF. PH0's rise after the injected edge
clears X, as does EN's fall (the time-out). W7 is a plain flop (dfxbp_1), not set by AL. After
AL's release X keeps the window open for the next REF edge by its own hold.

**Attempts.**

| cut | run | SELB fall to SEL rise | select margin (800 MHz) | extra edges |
|---|---|---|---|---|
| present cells before this change | run A, ss | SELB 34-37 ps after | 96.7 ps (bench) | 1 |
| X = !PH0 & U, U = W & EN through a nand2_1 | div_ss1, ss (bench), scr5, ss (waveforms) | SELB 187 ps after | -75.1 ps | 2 |
| the same with a nand2_4 | scratch deck scr3, ss | SELB 75 ps after | 46.1 ps | not run |
| X from W7 with its own hold | scratch deck scr6, ss | SELB 92 ps before | 115.5 ps | 1 |
| the same, W7 set by AL (dfsbp_1) | div_ss2, ss (bench) | SELB about 92 ps before | 115.4 ps | 1 |
| W7 not set by AL (dfxbp_1), the present cells | div_ss3, ss (bench) | SELB about 92 ps before | 115.5 ps | 1 |

In the first cut the enable, not PH0, set X's rise. In div_ss1 the FB leg was still on when FB
rose, so the ring's natural edge passed the multiplexer (SELB's margin -57 ps in scr5). In the
slip window SELB fell after FB had started m, which left m at 0.55 V with both legs off (88.66 ns
in scr5). That runt was the second extra edge. The nand2_4 cut shows that W itself is too late, so the fix moved the
enable to PH7.

In div_ss2 both ALIGN runs failed (div_align_exit 99, div_align_timeout 0). A scratch deck of
the 100 MHz ALIGN run (scr7, ss) shows why. AL had set W7, and the aligned ring stalls with PH7
high, so the PH7 rise that clears W7 inside a normal window never came. AL fell at 38.37 ns, the
REF edge at 40.06 ns was injected (m rose at 40.41 ns) and PH0's rise cleared X, but PH0's fall
at 41.12 ns found W7 still set, and X reopened the window at 41.20 ns with SEL low. Both legs
stayed off from then on, and at 80 MHz the time-out fired. With W7 no longer set by AL the same
deck (scr8, ss) gives align_exit_80_ns 4.72 and align_exit_100_ns 2.23, 8 ring cycles to the
next window and TO below 1 mV in both runs, as in div_ss1.

In scratch deck scr6 the eight margins of each 800 MHz window read, in ps:

| margin | windows 1-4 |
|---|---|
| SEL's fall to the earlier fall | 115.5-116.4 |
| SEL's rise to the earlier rise (a) | 130.3-131.4 |
| SELB's fall to the earlier rise | 222.7-223.6 |
| SELB's rise to the later rise | 454.9-455.7 |
| the four others | 392-486 |

The row is now set by SEL's fall, which this change does not touch. SELB rises 24 ps before SEL
falls and 140 ps before FB falls.

**Result at ss.** Run div_ss3 with the present cells meets every row of the div bench at ss
except div_early_ref_edges.

| row | run A, ss | div_ss3, ss |
|---|---|---|
| select_margin | 96.7 ps | 115.5 ps |
| div_early_ref_edges | 1 | 1 |
| div_window_quarter | 0.190 | 0.189 |
| div_b_minus_a | 209.7 ps | 209.8 ps |
| div_fall_after_fb | 380.4 ps | 373.5 ps |
| div_late_win_close | 544.9 ps | 550.4 ps |
| div_align_exit | 0.087 | 0.378 |

divider_count and div_ckd_ratio read 8, and div_slip, div_timeout (28.0 ns), div_align_timeout and
div_late_ref read 1. div_align_exit rose from 0.087 to 0.378 REF periods (div_ss1 gave the same). In
scratch deck scr8 (100 MHz) AL falls at 38.37 ns and the ring's first free cycle starts with the
PH0 rise of the REF edge injected at 40.06 ns, 2.23 ns after AL's fall. The ring now waits at the
open window for the next REF edge after the release, as the counter is meant to, while in run A
it ran free about 0.87 ns after AL's fall.

**Extra edge.** The one edge that remains at ss comes from the supply ramp, not from the
scenario. m rises to 0.84 V at 0.59 ns, while VDD ramps and before the ring has started, and
falls again at 1.40 ns. That crosses 0.3 VDD without reaching 0.7 VDD, and the bench counts
unpaired crossings over the whole transient. No other runt or narrow pulse was found in the
scenario run of scratch deck scr6 (ss). The same ramp edge is the likely source of the single
extra edge that run A counted at every corner, but tt and ff were not traced. Whether the bench should start that count after
the ring has started is a question for the bench, which was not changed.

**Still open.** Only ss was run with these cells, so the div bench must still be run at tt and
ff. div_window_quarter and div_b_minus_a at tt and ff are not touched by this change, because
both are set by SEL. Opening SEL from a tap of the delay line, as the design note "div8: a/T and
b - a across the corners with the present select timing" proposes, was not attempted.

All figures in this note are from the schematic. The scratch decks are copies of the div bench
at ss that skip the band map and use band 0 and the map's period from run A. Decks scr3, scr5
and scr6 run the 800 MHz injected run (scr5 and scr6 the scenario as well), and decks scr7 and
scr8 the ALIGN runs.

**State.** This cut is not in cells/div8.spice. It was run at ss only, and the offset and model
benches, run while its earlier cuts were in the cell, found the ring not starting after ALIGN
(runs O/offset_ff1 and H/model_ff1). It goes in once the div bench at tt and ff and the offset,
ALIGN and model benches pass with it.
