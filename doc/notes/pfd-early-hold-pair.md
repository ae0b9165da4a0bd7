# pfd: EARLY lost its capture when the counter closed WIN near lock

**Seen.** The model bench drove the PFD with WIN as the select counter makes it near lock and
read EARLY 0 at -8, -2.5, +2.5 and +8 ps at tt, ss and ff (note "Model: EARLY does not flip
within 8 ps of zero offset", runs model, out last_tt, end_ss and last_ff). The counter now
closes WIN a fixed delay after FB's natural edge (note "div8: a late REF held WIN open for the
whole delay"), much sooner than the 364 ps the pfd and deadzone benches assumed at every corner.

**Cause.** The arbiter sat on the WIND-gated pair (REFG, FBG). Once WIN fell, both inputs
dropped and the latch went back to its idle state, and FBO's own fall half a ring period after
its edge did the same even with a long window. A near tie at ss takes 300-380 ps to resolve
(note "pfd: EARLY flips at +3.5 ps at ss with the counter's window"), so a close 109-257 ps
after FB left no time for the capture.

**Fix.** The gated edges now set a pair of hold flops (dfrtp_1, D high), cleared only while the
stretched window WSD is low, and the arbiter and the capture AND read the hold flops. The
arbiter then keeps its inputs until the window's stretched close, whatever WIN and FBO do after
the edges. The capture clock still needs both edges in, the filter resolved and DONE low, so the
slip behaves as before and a restarting REF edge cannot clock it. The hold flops take the place
of the NAND and AND inputs on REFG and FBG and load both alike. What is left of the old limit is
the detector's own: FB must pass the window gate before WIND falls (note "pfd: the window ended
the comparison").

**Window timing in the benches.** Both benches take WIN from the model's window deck, which
reads it at FBO with REF a little late, so the close is timed after REF (runs model, tt, ss, ff,
out last_tt, end_ss, last_ff). The div bench's close at the ring node (div8 note above) less the
FBO tap gives a later close, so the benches use the earlier one.

| corner | WIN rises before FB | WIN falls after FB | div bench close at d4n, less the tap |
|---|---|---|---|
| tt | 241 ps | 166 ps | not run with the new WIN |
| ss | 121 ps | 257 ps | 513 - 215 = 298 ps (640 MHz), 525 - 215 = 310 ps (800 MHz) |
| ff | 290 ps | 109 ps | 268 - about 140 = about 128 ps (tap at ff estimated, not run) |

**Result.** Copy F of bench `pfd` repeats copy E's leads of +2, -2, +2, -2 and +2 ps with the
corner's window and FBO at 800 MHz. Scratch runs of that copy alone with the hold flops read
EARLY 1, 0, 1, 0, 1 at ff and at ss. For the 2 ps lead, times from FB's edge were as follows.

| event (scratch run of copy F, REF leading by 2 ps) | ss | ff |
|---|---|---|
| hold flops set (HR, HF) | 468 ps, 470 ps | 258 ps, 261 ps |
| filter output GR rises | 814 ps | 423 ps |
| capture clock rises | 977 ps | 504 ps |
| DONE rises, which ends the clock | 1091 ps | 590 ps |
| FBG falls (WIN's close through the gate) | 532 ps | 270 ps |

The capture now comes well after the gated FB edge has fallen, which the old arbiter could not
survive. Bench runs with the cells as left here gave the following (runs deadzone and pfd, with
the window pairs above; the earlier figures are the runs before this change, with the tt pair
236 / 364 ps at every corner).

| figure | tt | ss | ff |
|---|---|---|---|
| early_flip_ps (before) | +0.5 (+0.5) | +0.5 (+1.5) | +0.5 (-0.5) |
| early_vs_zero_ps (before) | +1.19 (+1.31) | +5.45 (+5.43) | -9.16 (-10.32) |
| gain_ratio (before) | 0.771 (0.761) | 0.589 (0.811) | 0.595 (0.587) |
| early_close_lead / early_close_lag | not run | 1 / 0 | 1 / 0 |
| release_margin_ps (before) | not run (53) | 49.3 (72.3) | 27.6 (45.2) |

The gated edges now rise about 25 ps sooner at ss because the hold flop's clock pin loads REFG
and FBG less than the NAND and the two ANDs did (run deadzone, ss: UP rose at 1120 ps against
1145 ps). This costs the release margin 23 ps at ss and 18 ps at ff, where it is now only 2.6 ps above the own row. The gain at ss fell from 0.81 to 0.59. The
window now opens only 121 ps before FB at ss, so the detector's reset is released about when
the gated edges arrive, and that is thought to compress the gain. The two changes have not
been run apart.

**Open.** The margin from the capture clock to DONE is 86 ps at ff for a 2 ps tie. A tie that
has not resolved by then leaves EARLY at its previous value. The detector's least close at ss
(FB lost at 200 ps, clocked at 250 ps, scratch runs of an earlier helper) is close to the
counter's 257 ps there, and it has not been scanned at tt or ff.
