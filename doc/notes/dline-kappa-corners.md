# dline: Kv/f falls across VC and differs by corner; the band ladder is a compromise

**Seen.** Ring bench deck run as scratch copies without the load cells (the loads move f by
under 0.1 %: scratch ring deck at tt, band 0, 1.2 V, 716.42 MHz with and 716.31 MHz without
the dfxtp and clkbuf_16 cells):
- kappa = Kv/f at 0.5 / 0.85 / 1.2 V, band 0: 0.39 / 0.20 / 0.074 /V at ss; the worst
  ratio over 0.5-1.2 V is 5.5 (ss), against about 1.7 over the hold range 0.65-1.05 V.
- With the ring starved at 16 Ib, a 21 kohm V-to-I resistor and MIM sides 1.1-3.1 um, the
  band 0 / band 1 hold ranges at ss did not meet (hold_overlap_pct = -12); with a 12.6 kohm
  resistor and sides 1.0-2.85 um that pair met at ss (+20) but at ff the slowest band sat
  above 640 MHz at 0.65 V (hold_cover = 0).

**Cause.** The ring is only lightly starved: d = d0 + C V / I, and d0 (the unstarved
multiplexer, about a quarter of the half period at ss, plus the switching devices' own
limit) does not follow VC, so the share of the delay that VC controls shrinks as the
current rises. The V-to-I is linear (so Ivc/I falls with VC as well), and nothing in the
kit makes it exponential. At ss the switching devices are weak and the ring runs near d0;
at ff, with the same bench current on VBR, it runs near its starved speed, so ff is both
faster (1.7x at band 0) and far more sensitive.

**Fix (partial).** Head and foot at 14 Ib (from 16), the multiplexer widened 1.5-2x (it is
the one unstarved element: +2-3 % at ss), the resistor at 12.6 kohm and MIM sides 1.0-2.85
um. Scratch ring deck at ss: hold_overlap_pct 36, hold_cover 1, f_hi 876 MHz; the figures
at tt and ff are in the report of the ring bench runs. Still open: the kappa ratio over the
whole 0.5-1.2 V range (5.5 at ss), well above the "flat" aim of DR-4; the model should use
the per-band f(VC) table that the bench prints, and the loop is expected to sit in
0.65-1.05 V, where the ratio is about 1.7.
