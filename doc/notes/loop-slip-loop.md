# Loop: a PFD blanked through a slipped window leaves a slip loop

**Seen.** `benches/loop_behavioural.sp`, case `neg80blank` (behavioural blocks, 80 MHz, f0
640 MHz, FB 3.125 ns before REF, VC preset 40 mV above lock, PFD held in reset for the whole of
a slipped window). The first comparison pumped DN for 3.1 ns (VC -200 mV), which left the ring
slow by e = 449 ps per period, more than a = 381 ps. Every later window opened with REF already
high, slipped, and pumped nothing, so e never changed: 25 slips, e = 603 ps at every comparison,
VC stuck at 689.5 mV, a comparison only every second reference period, the ring giving its 8
cycles and then waiting. `locked_neg80blank = 0`.

**Cause.** With the PFD silent in a slip, the realign erases the phase each period but nothing
touches the frequency error that caused the slip. Any state with 8T - Tref > a is a fixed point.
A quarter-period start on the FB-early side reaches it: the DN pulse there is not saturated (it
lasts until REF arrives), G·Tref/4 = 0.23 × 3.125 ns = 0.72 ns of correction overshoots past a.

**Fix.** Give the slipped window an UP pulse of a (REF flop on REFO AND WIN; see
loop-slip-pumps-down.md). Case `neg80` (same start, that PFD) slipped twice (e = 449, 501 ps),
then ran linear (401, 218, 266, 204, ...) and was inside 50 ps from comparison 12 (170.5 ns),
`locked_neg80 = 1`. The DN side could also be bounded (WIN closing a fixed time after the
natural edge) to keep the first correction from overshooting into the slip region; that was not
run.
