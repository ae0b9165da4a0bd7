# pfd: reset release too close to the gated clock at WIN's rise

**Seen.** Bench `pfd`, copy L (REF already high when WIN rises), tt, first cut of the gated REF
clock (WIN through a buf_1 to both AND gates, reset released through a nand2 and a nor2_1):
release_margin_ps = 27. RSTB rose 178 ps after WIN; the gated REF clock 205 ps after it.

**Cause.** The nor2_1's two series PMOS pull up the reset net of both detector flops (two dfrtp_2
RESET_B pins and 3 fF of wire) slowly; the buffer and AND on the clock side are only about 80 ps
longer than the nand2 on the reset side.

**Fix.** nor2_2 in the reset's last stage. Bench `pfd`: release_margin_ps = 65 (tt), 92 (ss), 53
(ff), and the slipped window gave its UP pulse at all three. What the margin buys, from a scratch
run of the slip with RSTB slowed by extra load (0 to 120 fF): the REF flop's clock-to-Q stayed at
244 ps (tt) down to 0 ps of margin, grew to 252 ps at -13 ps and 297 ps at -90 ps, and the edge was
lost (no output within 1.3 ns) from -342 ps at ff, -544 ps at tt and -664 ps at ss. The flop is
more forgiving than the behavioural model's (which lost the edge with the release 5 ps late), but
the design keeps the release first at every corner; the own row pfd_release_margin asks 25 ps.
