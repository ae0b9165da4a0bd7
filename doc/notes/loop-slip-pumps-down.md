# Loop: a slipped window pumps the wrong way when the REF flop sees REFO alone

**Seen.** `benches/loop_behavioural.sp`, case `posnogate` (behavioural blocks, 100 MHz, FB
2.5 ns after REF, VC preset 40 mV below lock, REF flop clocked by REFO through a dummy AND as the
interface contract has it). The window opened at 3.64 ns with REF already high (it rose at
1.45 ns), so the ring stalled as intended and SLIP toggled. The PFD, held in reset while WIN was
low, never saw that REF edge; the FB flop fired on the natural edge at 3.95 ns and DN stayed on
until the restarting REF edge at 11.45 ns: 7.5 ns of DN (480 fC) for a ring that was slow. VC
fell, the next windows slipped further (e = +1.5 ns, +4.1 ns, then -3.3 ns), and the loop ended
in a harmonic lock with 8T = 2·Tref: comparisons every 20 ns, VC at -0.89 V (a real VC would
sit at the rail with the ring at its slowest). `locked_posnogate = 0`. Had the restarting edge
been blanked, as design review DR-3 asks, DN would have lasted to WIN's fall, b (0.44 ns) longer
(from the same timing; that variant was not run).

**Cause.** A REF edge that comes before the window opens is the edge this natural edge belongs
to, but the PFD only listens while WIN is high. So a slip, which means "REF early by more than
a", is read as FB alone, the opposite sign.

**Fix (in the deck, cases pos, neg, pos80, neg80).** Clock the REF flop with REFO AND WIN, a
real gate matched to the FBO AND WIN gate, instead of the dummy AND. A REF already high when WIN
rises clocks the REF flop at that rise, so a slipped window gives UP from the window's opening
to the natural edge: a, the saturated end of a monotonic characteristic (e just under a gives
UP of e; e over a gives a). After its reset the PFD stays in reset until WIN falls, which blanks
the restarting REF edge. With this, case `pos` (same start) slipped once, pumped UP for 316 ps
net, and locked in 3 comparisons (31.5 ns).

**Timing trap met on the way.** In the first cut the PFD's reset was released from SELB through
an OR, 5 ps after the REF·WIN clock edge arrived, and the flop ignored the clock: the slipped
window again gave DN. The reset release must lead the gated clock edge; in the deck the gated
clocks go through 20 ps gates and the reset path takes about 3 ps. The transistor PFD needs the same
order at every corner.
