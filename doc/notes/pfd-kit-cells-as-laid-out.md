# PFD: WIDE and a late REF's DN with the kit's cells as laid out

**Seen.** With the kit's standard cells simulated as laid out (doc/notes/div8-window-after-natural-edge-ss.md),
and WIN timed as the select counter now makes it (the model's window deck, runs M2), the pfd
bench at ss (run P1, ss) missed two rows that it met on the kit's plain netlists (run P0, ss):
pfd_wide_toggle 0 against 2 (neither 150 ps comparison toggled WIDE) and pfd_late_dn_close
2688 ps against 2000 (1858 ps on the plain netlists). tt and ff met every row (runs P1).

The detector itself is slower: the dfrtp_2 outputs come 580 ps after the gated clock at ss
(scratch copy of the model's charge deck), the UP and DN pulses at zero offset last 939 ps at
ss, 677 ps at tt and 516 ps at ff, and a comparison ends about 2 ns after its edges at ss.

**Cause.**
- WIDE: each sampler took its data through two inv_2, 108 ps at ss as laid out, and the flop's
  setup on top, so a 150 ps lead arrived 35 ps before the sampling clock and read 0.
- Late REF: DN ends at the stretched window's fall. The three-stage stretcher put WSD 1.75 ns
  after WIN at ss, and WSD to DN took another 0.94 ns, 240 ps of it in the o21ai_1 whose two
  series pfets raise WRB. The stretch only has to outlast the comparison's own reset delay,
  which it did by 800 ps at ss (pfd_own_reset).

**Fix** (cells/pfd.spice): the samplers read the buffered detector outputs directly; the
stretcher has two stages, the second delayed by a buf_1; WRB is an o21ai_2. Scratch copies of the
pfd bench (runs A, B and C at tt, ss and ff, each change added in turn):

| figure | P1 ss | C tt | C ss | C ff | limit |
|---|---|---|---|---|---|
| pfd_wide_toggle / pfd_wide_narrow | 0 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 |
| pfd_late_dn_close (ps) | 2688.0 | 1414.9 | 1964.5 | 1067.1 | at most 2000 |
| pfd_own_reset (ps) | 800.8 | 189.6 | 132.2 | 206.8 | at least 50 |

With one stage removed and the first delay kept, late_dn_close read 2128 ps at ss (run A); with
the buf_1, 2007 ps (run B).

**The input gates.** At ff the model's charge deck, whose window closes 100 ps after the later
edge there (the select counter's cut of WIN, 160 ps after FB), read no UP or DN pulse at zero
offset (run P3, ff): the AND's output pulse, cut by WIND's fall, was too short to clock a
detector flop. Each input gate now holds its output while its input is high (an o21a_1 whose
output feeds its second OR input), so an edge that passed before WIND fell makes a whole clock
pulse. In a scratch copy of that deck at ff, zero offset, the held gate gives 510 ps UP and DN
pulses with the window closing 99, 160 and 260 ps after the edges, where the AND gave none at
99 ps. With it every pfd and pfdearly row is met at tt, ss and ff (runs P4): pfd_late_dn_close
1413 / 1961 / 1064 ps and pfd_own_reset 167 / 104 / 184 ps, and the model bench characterises at
every corner (runs P4). That gate still lost a REF that came late within the window (at ff one more than
about 95 ps after FB, with WIN falling about 160 ps after it); its window term is now held past
WIN's fall (doc/notes/pfd-late-ref-ff-self-hold.md).

**Benches.** The slower detector also outran three benches' time spans. The deadzone bench now
integrates and reads EARLY to 3.6 ns, the model's charge deck runs 3.2 ns past the edges and its
flags deck 3.0 ns, and the loop's trim deck integrates to 3.6 ns; at 2.4 ns (deadzone) the
pump's gate edges of the comparison were still to come at ss and every measure failed
(runs L3 and P1, deadzone, ss), and at 2.2 ns the model's charge fell with REF's lead past zero at
ss (run M2, ss). The window timings that the pfd, pfdearly and deadzone benches and the loop's
trim deck apply are the model's window deck's with the new select counter (runs M2).
