# PFD: a REF late within the window was not compared

**Seen.** Run CA (`.ci/run` on a clean clone of dabfba8, the kit's cells as laid out, the PFD
with self-holding input gates), loop bench at ff: after the 100 ps phase step the transistor
loop's error runs -100.4, +66.8, +166.6, +141.1 ps against the model's -100.0, +21.5, +24.9,
+18.6 ps, so model_agreement reads 141.67 % and loop_gain_agreement 46.41 % at ff (4.51 % and
5.28 % in run BA, on the kit's plain netlists and the PFD before). At tt and ss both rows are
met in the same run (4.03 / 17.42 % and 4.35 / 4.82 %); run CB gives 141.62 % at ff.

Read from the step run's waveforms (tran_step, ff): in the first period after the step REFO
rises 113.0 ps after FBO; DN rises and runs alone for 669 ps, and UP never rises. Every other
period has both pulses, about 510 ps each. The lone DN puts in about six times the net charge of a
113 ps comparison, VC drops by 17.7 mV in that period and the loop overshoots. The inject bench
at ff in the same run shows the same limit: at 800 MHz a REF 125 ps after the zero offset gives a
lone DN of 673.8 ps.

**Cause.** Each input gate held its own output while its input was high
(REFG = REFO & (WIND | REFG), an o21a_1 fed back). The hold takes effect only once REFG has
risen, so WIND had to stay high for the gate's own delay after REFO rose. At ff WIN falls about
161 ps after FB at the PFD with REF late (the model's window deck, run M2), and a REF more than
about 95 ps late lost the race: REFG never rose, the REF flop was not clocked and DN ran until the
stretched window ended it. The model's window rule takes WIN's fall as the limit and so treated
such a REF as compared.

The pfd bench had no case for it. Its case S (new) puts REF late by 0, 1/4, 1/2, 3/4 and all of
win_b - 10 ps, with WIN at the counter's lock timing for a late REF (win_a and win_b as its case
D), one comparison every 10 ns into the extracted pump held at 0.85 V. On the cells of 8a143ad
(runs w0*, `signoff sim signoff/gavotte.toml pfd` on 8a143ad with that case) it fails at every
corner, not at ff alone: a REF 10 ps before WIN's fall is lost at tt, ss and ff, and at ff the
3/4 point (113 ps late) as well.

| run | condition | late_win_lost | late_win_charge_dev_ps | charges, fC (0 ... 4/4) |
|---|---|---|---|---|
| w0tt | tt | 1 | 75.87 | -0.01, -1.68, -3.33, -7.19, -27.70 |
| w0ss | ss | 1 | 121.45 | 0.13, -2.78, -5.36, -9.60, -40.49 |
| w0 | ff | 2 | 41.33 | 0.04, -1.03, -2.07, -18.94, -18.93 |
| w0sc | ss, -40 C | 1 | 129.26 | -0.47, -2.93, -5.53, -8.43, -41.64 |

Runs w0*, w1* and w2* printed a first version of late_win_charge_dev_ps (the line through the
first two windows' charges as the gain); their figures here are the least-squares figure,
computed from the printed charges as the bench now computes it. Runs w7* printed it.

**Fix.** The window term of each gate stays on past WIN's fall by a copy of WIN whose fall is
delayed: REFG = REFO & (WIND | WGD | REFG), an o31a_1 fed back, with WGD = WIN OR (WIN through a
clkdlybuf4s15), cells of their own. WIND still opens the gate (so the opening, which at ss,
-40 C comes little more than 100 ps before FBO, is as before); WGD rises one or2 after WIN,
before the edges of a comparison in lock arrive, and keeps the gate open for its own delay after
WIN falls. The FB gate is the same cell on the same pins. Runs w7* (the fix, same bench):

| run | condition | late_win_lost | late_win_charge_dev_ps | charges, fC | pfd_late_dn_close | pfd_own_reset |
|---|---|---|---|---|---|---|
| w7tt | tt | 0 | 2.07 | 0.03, -1.76, -3.41, -5.05, -6.84 | 1413.3 ps (1413.2) | 185.5 ps (167.2) |
| w7ss | ss | 0 | 6.23 | 0.13, -2.53, -5.39, -7.95, -11.04 | 1961.8 ps (1961.4) | 130.6 ps (103.9) |
| w7ff | ff | 0 | 3.32 | 0.09, -1.09, -2.17, -3.11, -4.11 | 1065.6 ps (1063.9) | 195.6 ps (184.1) |
| w7sc | ss, -40 C | 0 | 4.95 | -0.48, -2.96, -5.65, -8.11, -10.98 | 2094.8 ps (2094.1) | 173.6 ps (151.2) |
| w7fh | ff, 105 C, 1.71 V | 0 | 4.04 | 0.17, -1.53, -3.04, -4.80, -6.20 | 1236.8 ps | 150.9 ps |

(In brackets: the cells of 8a143ad, runs w0*.) Every other pfd row stays met at tt, ss, ff and
both crossings, but pfd_late_dn_close at ss, -40 C, which misses on 8a143ad's cells as well (a
crossing outside the sign-off corners; on the pending list under crossings). The model's charge
deck at ss (a copy of run w3ms's two charge decks with this PFD, run cq) gives -3.162, -1.160,
-0.396, -0.139, +0.115, +0.365, +0.859 fC at -120, -40, -10, 0, +10, +20, +40 ps against -3.165,
-1.158, -0.395, -0.139, +0.115, +0.369, +0.880 fC on the cells of 8a143ad (run w00, the model
bench at ss on 8a143ad): the charge slope with REF early is 2.5 % lower at +40 ps, where WGD is
still rising as REF arrives.

Two tries, not kept:
- WGD taken from the stretcher's WD1 (runs w1*). It met case S (late_win_lost 0 at tt, ss and
  ff), but the two gate pins on WD1 lengthened the stretch, and a late REF's DN ended 2016.5 ps
  after WIN's fall at ss (pfd_late_dn_close, at most 2000 ps).
- WGD as WIN through its own clkdlybuf4s15 alone (runs w2*: late_win_lost 0 at tt, ss, ff and
  both crossings, late_win_charge_dev_ps 2.01 / 5.81 / 2.66 ps, pfd_late_dn_close 1413.4 /
  1961.8 / 1066.7 ps). That WGD rose near FB at ss, so the gate of whichever edge came later was
  the faster, with two pins in parallel on. The model bench at ss on it (run w3ms) read charges
  of -2.959, -1.040, -0.139, +0.654 fC at -120, -40, 0, +40 ps: slopes 26 % lower with REF early
  and 7 % with REF late than on the cells of 8a143ad, and bandwidth_min at ss fell from 2.64 to
  2.13 MHz, bandwidth_min_cold from 1.97 to 1.65 MHz. With it the loop bench read
  model_agreement 6.49 / 3.71 % and loop_gain_agreement 18.05 / 3.16 % at ff / ss (runs w3 and
  w3ss), and the inject bench still offset_edges 2 at ff (run w3i).

**Rows.** pfd_late_win_compared (late_win_lost, 0) and pfd_late_win_charge
(late_win_charge_dev_ps, at most 20 ps) in signoff/gavotte.toml.

**In the loop.** Run CE (`.ci/run` on a clean clone of 8b7bbb5, the fix): at ff the transistor
loop's step response runs -100.4, +11.8, +23.4, +20.5 ps against the model's -100.0, +21.8,
+25.2, +18.6 ps, so model_agreement reads 9.98 % at ff (1.71 / 3.55 % at tt / ss; 141.62 % in run
CB); loop_gain_agreement reads 3.42 / 2.24 / 22.21 % at tt / ss / ff (G 0.259 on the model
against 0.201 on the transistors at ff), so that row now misses at ff for another reason, not
traced (pending). DJ at the preset code 4.66 / 16.81 / 5.19 ps (4.79 / 19.62 / 5.19 ps in run
CB), the trim's reach 19 / 12, 14 / 17 and 26 / 5 codes as before, ICP 3 at ff (the high hold
level's deck again comes up with DN set, pending key loop-hold-level-ff). pfd_late_win_compared
0 and pfd_late_win_charge 2.07 / 6.23 / 3.32 ps at tt / ss / ff. The inject bench still counts
offset_edges 2 at ff and 1 at ss, so those are not this loss. With the earlier try of the hold
(the delay cell alone, ICP 2 at ff) loop_gain_agreement read 18.05 % at ff (run w3).
