# div8: a/T and b - a across the corners with the present select timing

**Seen.** With the select opened two gates after PH4 and closed on PH4's fall (or by the FB-side
hold), div_window_quarter and div_b_minus_a are not met at tt and ff, while ss is met (runs div,
commit 9a31b6c, from the schematic):

| corner | a at 640 MHz | a at 800 MHz | b at 800 MHz | b - a, least | a/T, largest |
|---|---|---|---|---|---|
| tt | 429 ps (T 1544 ps) | 279 ps | 413 ps | -8 ps | 0.278 |
| ss | 334 ps | 187 ps | 535 ps | 214 ps | 0.216 |
| ff | 447 ps (T 1420 ps, 704 MHz) | 326 ps | 319 ps | -123 ps | 0.315 |

With the cells of the change that added this note (and the delay line as it then stood in the
working tree, band 13 for 640 MHz at tt), run div, tt gave a/T 0.256 (a = 390 ps at 640 MHz) and
b - a of -1.0 ps, and run div, ss gave 0.184 and 222 ps.

**Cause.** The window is built from ring phases plus fixed delays (the tap, the select gates and
the multiplexer). Written with d_s for a stage delay and F for the fixed part of the opening,
a = T/2 - F - m d_s, where m counts the stages after PH4 (m = 0 now). The fixed part, read from
the table as T/2 - a, is 263-299 ps at ff, about 345 ps at tt and 438 ps at ss, so it grows
about 1.6 times from ff to ss while the ring period is set by the band and VC. The limits pull
it both ways:

- a/T at most 0.25 at ff, 640 MHz (the 704 MHz band) needs F + m d_s of at least 355 ps there.
- a of at least about 130 ps at ss, 800 MHz (select_margin needs SEL 100 ps ahead of FB) needs
  F + m d_s of at most about 495 ps there.

With m = 0 the first asks F of 355 ps at ff, which scales to about 570 ps at ss, so the two
cannot both hold. This is the case for any opening on PH4 through fixed gates. The close has
the same problem. b - a of 100 ps at ff, 640 MHz needs b of about 435 ps or more, while b must
stay under about 550 ps at ss, 800 MHz, because SEL must fall 100 ps before FB's next fall
(T/2 after the injected edge, plus about 27 ps for the slower first cycle after an injection).
A close on PH4's fall through fixed gates scales from 319 ps at ff to more than 550 ps at ss.

**Attempts.** Both whole-phase choices have been run (doc/notes/div8-window-640.md). PH4 gives
the table above. PH5 with two gates gave a of -86 to -109 ps at ss, 800 MHz (SEL after FB), and
the bench slipped every period.

**What could meet both.** A hand estimate from the table, with gate delays scaled 1 : 1.25 : 1.6
(ff : tt : ss) and d_s taken from T/2 = d_mux + 4 d_s, finds a narrow solution:

- Open SEL from PH5 through one gate (a PMOS on PH1 in SEL's own pull-up, with REFO and the
  enable). That gives a of about 335 ps (0.236 T) at ff, 640 MHz and about 158 ps at ss, 800 MHz.
- Close SEL two stages after the injected edge (PH6's fall through one gate). That gives b of
  about 505 ps at ff, 640 MHz and about 540 ps at ss, 800 MHz.

The estimate leaves 10-20 ps of slack at ss, 800 MHz, which is inside the error of the scaling.
SELB, which lags SEL by its taper, would need its own earlier close. This change does not
attempt it, and both rows stay pending with the figures above. A robust fix needs select delays
that track the ring. That means gates starved from the ring's own bias, which div8 cannot reach
through its present port list, or the select gates placed in the delay line.
