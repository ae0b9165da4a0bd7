# Loop: the window's early side cuts the ring's low phase

**Seen, first cut.** `benches/loop_behavioural.sp` before its window opened on PH6: the window
opened on PH5 plus a fixed 136 ps, which gives a = 3T/8 - d = 300 ps at 800 MHz but 415 ps at
640 MHz, more than T/4 = 391 ps. In the neg80 case (80 MHz, sharp comparators in the stages) a
REF about 0.45 ns early was injected at 20.47 ns; the multiplexer's low phase, cut to T/2 - e, was
too short for the delay line, its falling edge never reached FB, and the natural FB edge never came. The
window had no FB·WIN edge, UP ran to WIN's fall, FB was still low when SEL handed back to SELB,
and the ring restarted with a 1.26 ns first cycle.

**Cause.** An injected edge that comes e early makes the multiplexer's low phase T/2 - e long.
A line whose edges take about two stage delays (T/4) to swing does not pass a pulse much
shorter than T/4. So the early side of the window must satisfy a < T/4 at every frequency, and
b > a so that FB is already high when SELB takes over.

**Fix.** Open the window on PH6 (a = T/4 minus the flop and gate delay) rather than on an
earlier phase plus a delay. The deck now has a = 303 ps, b = 442 ps at 800 MHz and a = 381 ps,
b = 520 ps at 640 MHz; extra_edges was 0 and every comparison had its FB edge in all four
locking cases.

**Still there, smaller.** Even with a < T/4 the line keeps some memory of a short low phase.
Open loop (icp = 0, VC fixed, 100 MHz, soft comparators as committed) with REF early by a
fixed e, the PFD read: e = 200 ps → 198 ps; 250 → 244; 290 → 261 to 280, alternating from
period to period; 302 → 251 to 295, alternating. The gain of the phase detector falls near
the window's early edge and the error there gets a period-2 ripple; case neg shows it in its
third and fourth comparisons (316, 201, 226 ps). For the transistor loop: check that the
delay line carries a low phase of T/2 - a at the slow corner, and keep a well under T/4.
