# Acquisition from the logic's start on transistors (make acquire)

`make acquire` runs the command bench `acquire` (benches/acquire.py) of
signoff/acquire/acquire.toml at one corner, ss unless `ACQUIRE_CORNER` says otherwise, outside
CI. It takes the whole transistor MDLL (cells/mdll.spice with the drawn pump's extraction, the
kit's cells as laid out) with a 100 MHz reference, 100 ps edges through 50 ohm and 100 fF, and
its PHY load. The band search and the hold-level decks of the loop bench give the band and ICP
code that the logic picks, and the loop bench's trim deck the TRIM preset. The deck starts at
the operating point with VC and VCP at the middle hold level, and the controls change as the
REF-domain sequencer changes them, 0.6 ns after a REF rise: HOLD high with INJ and ALIGN low
for 60 ns of free running, ALIGN high for two reference periods, then INJ high and HOLD low.
The run goes on for 64 reference periods at 200 steps a ring cycle.

Its rows: every REF edge after ALIGN's release taken by the ring (the select high at the REF
leg's rise and the multiplexer output rising within 400 ps of it), lock over the last 16
reference periods with VC settled within 10 mV, and the period pattern over the last 8 within
20 ps. The bench takes about 76 minutes of one core at ss (run A1), 70 of them in the one deck.

| run | select counter | corner | band, ICP, TRIM | REF edges missed | locked | DJ (ps) | lock time (µs) |
|---|---|---|---|---|---|---|---|
| A0b | before the fix (kit set flop for W) | ss | 0, 6, 0 | 62 of 65 | 0 | not read | never |
| A1 | div8_wflop | ss | 0, 6, 0 | 5 of 65 | 1 | 16.68 | 0.130 |
| K1 | div8_wflop, with the delay line's stall keeper at L 0.35 (not kept) | ss | 0, 6, 0 | 6 of 65 | 1 | 16.10 | 0.180 |

Run A0b is the bench with the select counter before the W flop and the PFD of run CA; run A1 is the bench on the cells of commit dabfba8 (those of run CA); run K1 is the bench on the cells of commit 6c5742d, the delay line's stall keeper that doc/notes/div8-align-release-lost-edge.md tried and did not keep (105 minutes, 96 of them in the one deck, beside the inject and div runs k/* and then CI). In run A0b VC moved by
0.004 mV over the last 16 periods and the phase error walked round the ring's period, as the
free-running ring's 818 MHz against 800 MHz makes it.

In run A1 the error at the PFD after the release runs -2222 (the first compared edge, the
ring still aligned), 434, -1109, -300, -145, 52, 141, 201, 230, 223, 180, 104, 20, -34 ps and
then settles to +5 to +6 ps, with VC 0.763 V and 0.9 mV of ripple over the last 16 periods.
Five REF edges are not taken, so acquire_windows is missed:
- 105.2 ns, the first REF edge after AL's release: the loss that the own row align_release
  reports (doc/notes/div8-align-release-lost-edge.md);
- 165.2, 175.2, 185.2 and 195.2 ns, while REF leads FB by 141-230 ps in the loop's overshoot,
  more than the window's opening ahead of the natural edge at ss (a = 152 ps, run D4): REF is
  already high as the window opens, and the ring slips to the next REF edge, as the select
  counter's REF arming is meant to.
The window itself opens on PH4, 110.7 ps before the natural edge at ss (div_window_open,
runs D4 and D5). The DJ span is at 200 steps a ring cycle; the run with the step halved was not
made.

In run K1 the first REF edge after AL's release (105.2 ns at the REF leg) is injected, and the ring
runs 8 cycles from it. The first two errors the bench prints, +3549 and +1204 ps, pair REF with
an FB edge of the same aligned or just-injected cycle. The first comes at 95.4 ns at REFO, with AL still
high, and its FB edge is the aligned cycle's own, 3.55 ns after REF; the second pairs REF with
the injected cycle's first FB edge, 1.2 ns later. VC moved by under 2 mV over those two periods,
so these pairs are the bench's reading, not pump charge. The errors after them run -331, -287,
-130, 75, 173, 243, 279, 282, 247, 162, 46, -48, -67 ps and then settle to +5 to +6 ps. VC goes
from 0.877 V (the middle hold level's drift) down to 0.724 V at 150 ns, 39 mV under its final
0.763 V. It keeps falling for several nanoseconds after each DN pulse (0.7507 V at REF's edge at
135.4 ns and 0.7419 V 2.4 ns later). Six REF edges, 155.2-205.2 ns, are not taken: REF leads FB
by 173-282 ps there, more than the window's lead at ss (a = 152 ps, run D4; SELB falls 111 ps before the
natural edge, div_window_open, run k/div_ss), so
REF is already high as the window opens and the ring slips, as in run A1. Not traced: what sets the
overshoot. The deck keeps no UP or DN, so whether the late-REF DN of offset_late_pump (a lone
pulse up to 1318 ps at ss) adds to the DN at the -331 and -287 ps errors was not read.
The keeper moved the loop's trim at ff (run CC) and was reverted, so the present cells are
those of run A1. acquire_windows stays missed at ss. tt and ff were not run.
