# dline: at ff no band's hold range reaches down to 640 MHz; at ss the search lands short

**Seen.** Ring bench with the real loads (div8, pfd, outbuf and its 16 clkbuf_16), f the mean
of the REF-high and REF-low rates (runs ring, tt, ss, ff):
- ff: the slowest band (15) runs at 585 MHz at 0.5 V (range_low met) but at 710 MHz at the
  lower hold level 0.65 V, so references from 80 to about 89 MHz lie in no band's 0.65-1.05 V
  range: hold_cover = 0. No band's 0.85 V point is below 800 MHz (band 15: 860 MHz).
- ss: hold_cover = 1 and every pair's hold ranges overlap (least 14 % of the narrower span,
  pair 1/0, which joins at 802-812 MHz; least 2.5 % of f among the pairs met by 640-800 MHz,
  pair 3/2, against the count error of 1.6 %). But the search's own landing is short:
  hold_search_pct = -2.2 % (pairs 1/0, 2/1, 3/2 at -2.2, -0.3, -1.0 %), so a target just
  above a slower band's 0.85 V point is not contained by the faster band the search keeps.
- tt: hold_cover 1, hold_overlap 60 %, hold_search 6.2 %.

**Cause.** Kv/f is about twice as large at ff as at ss (kappa at 0.5 V: 1.4 /V against
0.5 /V), and the ff ring sits close to its starved speed: from 0.5 to 0.65 V band 15 rises
21 % at ff, 7.5 % at ss. The band ladder (16 binary codes, 2-8 fF a side) was set so that
range_low holds at ff at 0.5 V; it does not put the slowest band's 0.65 V point under
640 MHz there. At ss the steps between the fast bands (7.4 % from band 0 to 1) are larger than
the 0.65-0.85 V rise of a band (about 5 %).

**Fix.** Open (not in this run's time). Ways: a larger slowest band (a fifth, unswitched or
separately switched capacitor so band 15 at ff runs under 640 MHz at 0.65 V) without slowing
band 0 at ss; a V-to-I with less gain at low VC at ff (Ifix share raised). For the ss
landing, either finer steps at the fast end or a logic that, when containment fails, tries
the neighbouring slower band (or searches at 0.65 V, where overlap alone guarantees
containment). Nothing in the cell was changed.
