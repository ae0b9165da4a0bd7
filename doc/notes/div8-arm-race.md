# div8: SEL runt when REF rises shortly before the window opens (slip case)

Seen (scratch run of the bench's scenario, 800 MHz, tt): REF at the replica output rises 250 ps
before SEL's rise would be (early by a + 250 ps). ARM falls at 68.46 ns, SELB falls at 68.50 ns,
SEL rises to 1.28 V for about 250 ps (68.54-68.79 ns) and falls; it rises again when REF falls
(73.48 ns), and the ring is injected on the next REF edge. SLIP toggles once and the multiplexer
output shows no edge, but the bench reads the runt as a window with 0 ring cycles: extra_edges 8
(run div, tt).

Cause: SEL = NOR(ARMB, SELB) was gated by ARMB, the latch's second output. REF reached ARMB only
through the REFO tap (about 125 ps), the AND (rarm), the first NOR (arm) and then the second NOR:
about 365 ps after REF at the multiplexer. A REF up to that far ahead of SEL's rise (not a, as
intended) still raced the window's opening.

Fix (cells/div8.spice): the arming latch is the gate that drives SEL:
SEL = (!REFO & !PG) | (!SELB & SEL), with PG = !(PH5 & (U | V)) the opening edge. REFO sits in
SEL's own pull-up (in series with PG) and pull-down, so REF high as PG falls keeps SEL low in
the same gate, with no second output to race; once SEL is up it holds through its inverter until
SELB rises. REF still reaches the gate only through its tap (~115 ps tt, ~150 ps ss), so the
point where a REF lead turns from an injection into a slip is a + tap + one gate: REF early by
a + 250 ps slips, REF early by a - 30 ps injects. SLIP toggles on WO & REFO & !SEL (window open,
REF high, SEL not risen), outside ALIGN.

Runs after the fix: run div, tt: extra_edges 0, slip_ok 1, slip_toggles 1. Scratch run of the
scenario with waveforms, ss (800 MHz): SLIP toggles once at the a + 250 ps window and the ring
stalls once (11.1 ns) and realigns; but REFO, ~200 ps behind REF at the multiplexer at ss (tap
under its load), reaches the gate just as PG falls, and SEL rises to 0.69 V for ~80 ps
(91.13-91.26 ns) before the REFO branch pulls it back. The multiplexer output stays at
0.00-0.03 V (no edge): the select inverter in the delay line does not switch. At ss the slip
test point sits at the edge of the decision point (a + tap + one gate); open: lighten REFO's
load (the W=12 PMOS) or test at a + 350 ps.
