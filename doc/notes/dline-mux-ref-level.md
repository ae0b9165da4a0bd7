# dline: the free-running ring's rate follows the deselected REF leg's level

**Seen.** Scratch deck of the ring bench (band 0, VC 1.2 V, tt, loads as in the bench: div8,
pfd, outbuf and its 16 clkbuf_16), REF held at one level for the whole run, reltol 1e-3:
the ring ran at 1176.7 MHz with REF high and 1211.5 MHz with REF low (2.9 %). With REF
toggling at 100 MHz the period stepped at each REF edge (1180 -> 1215 MHz at REF's fall,
reltol 1e-4). The ring bench, which now times one period in each REF state at every point,
prints the largest shift as `ref_shift_pct_max` (run ring, tt, ss, ff: see the report of
those runs).

**Cause.** The multiplexer is a static OAI22 (m) and AOI22 (mn). In the OAI's pull-down the
REF leg's data device (rn) sits in parallel with its select device (!SEL, on while SEL is
low), and in the AOI's pull-up likewise rp with SEL. With SEL low the FB leg alone decides the
logic, but when REF is low, rn is high and rp low, so a second device adds to the conducting
group: m falls and mn rises faster. The other edge (m rising, mn falling) goes through
branches that the REF leg does not touch. The same holds the other way round while SEL is
high (the FB leg's data devices in parallel with SELB's).

**Effect.** Band search: the CKD count over 64 reference periods sees the mean of the two rates
(REF duty 50 %), which is what the ring bench now reports as f; a band search run with REF held
at one level (the loop script holds REF low during its search) reads about 1.5 % off that
mean. Locked: for about four of the eight ring cycles of a reference period REF is high and for
the other four it is low, so the periods form a two-level pattern about 2.5-3 % apart, some
30 ps at 800 MHz. That is above the 20 ps pk-pk of dj_injected on its own.

**Fix.** Open. The ways out need a choice beyond the delay line: a NAND-NAND multiplexer (each
leg gated first, so the deselected leg's output is a constant) adds a gate to the ring's one
unstarved element (about 15 % off the top speed at ss, where f_hi has about 10 % margin);
select devices several times wider than the data devices shrink the effect but load SEL and
SELB, whose timing div8 sets. Nothing was changed in the cell.
