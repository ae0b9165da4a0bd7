# pfd: EARLY flips at +3.5 ps at ss with the counter's window

**Seen.** Bench `deadzone` at ss, with WIN timed as the select counter makes it in lock (rising
236 ps before the edges and falling 364 ps after FB, the tt pair used at every corner until ss
is measured), gave early_flip_ps = 3.5 against the own row's +-1.5 ps. EARLY's sign stayed
right (early_sign_ok = 1) and gain_ratio was 0.829 (run deadzone, ss, cells as left with the
window stretch). With the old 700 ps window after FB the flip was at +0.5 ps at every corner.

**Cause.** The capture clock came after WIN's fall had taken the gated pair down, so the flop
missed the grant and EARLY kept its old value (0 in the bench). A scratch run at ss with the
bench's sources and REF leading by 1 to 4 ps gave these times from FB's edge:

| REF leads by | 1 ps | 2 ps | 3 ps | 4 ps |
|---|---|---|---|---|
| gated edges (REFG, FBG) | 160 ps | 159 ps | 158 ps | 157 ps |
| filter output GR rises | 537 ps | 495 ps | 470 ps | 453 ps |
| capture clock (CAPR) rises | none | 742 ps | 720 ps | 703 ps |
| CAP0 falls (WIN fell at 364 ps, WIND at 466 ps) | 742 ps | 742 ps | 743 ps | 743 ps |
| EARLY | 0 | 0 | 0 | 1 |

A near tie takes 300-380 ps to resolve at ss, and the or2, and3 and buffer of the clock path
took another 250 ps. The flop also read GR through a buffer, so at 2 and 3 ps the short clock
pulse came too close to D.

**Fix.** The clock path is now one o211ai (GR, GF, CAP0, DONEB) and an inverter, and GR drives
D directly. The same scratch run then clocked every tie from 1 to 4 ps correctly, with the clock
42 ps ahead of CAP0's fall at 1 ps, and read 0 for FB leading by 1 and 2 ps. Doubling the
filter pfets (1.68) slowed the latch and left 3 ps of margin, so they stay at 0.84.

Note that the margin still depends on when WIN closes. A tie of well under 1 ps at ss can
still be missed, which leaves EARLY at the previous comparison's value. The bench's 1 ps steps
do not show this.
