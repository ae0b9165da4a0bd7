# PFD: EARLY not captured at ss, -40 C

**Seen.** Bench `pfdearly` at ss, -40 C, 1.71 V (schematic PFD, drawn pump; run
pfdearly0_ssm40): case E, with a 1.1 ns window, read early_lead 1 and early_lag 0, but case F,
with the counter's window, never raised EARLY (early_close_lead 0, and early_close_capture_ps
had no value). The model bench's flags deck at the same condition read EARLY 0 for REF from
-8 to +8 ps (run model_ss_m40 of the bias block's branch).

**Cause.** Two things add up in the cold, and the capture clock was cut before the arbiter had
resolved. Scratch runs of the pfdearly0 decks with the PFD's inner nodes written give these times
from FB's edge at the PFD input, in case F with REF leading by 2 ps.

| event | tt | ss, 105 C | ss, -40 C |
|---|---|---|---|
| WIND rises (WIN through buf_1) | -162 ps | -23 ps | -13 ps |
| REFG, FBG rise | 103, 105 ps | 146, 148 ps | 152, 153 ps |
| hold flops HR, HF set | 324, 326 ps | 464, 465 ps | 468, 469 ps |
| Seitz filter output GR rises | 546 ps | 810 ps | 1066 ps |
| capture clock rises | 660 ps | 973 ps | none |
| DONE rises, which ended the clock | 760 ps | 1087 ps | 1085 ps |

At ss, -40 C the arbiter's two NAND outputs sat at 0.7 V and 0.85 V for about 300 ps before they
parted. The latch's time constant there is about 230 ps (its split doubled in 160 ps). The
buffered window WIND also rose only 13 ps before FB's edge, so
the gated pair was made partly by the window's edge and carried 1 ps of the 2 ps offset. The
filter resolved 19 ps before DONE rose, too late for the o211ai and inverter to pass a clock
before DONEB closed it. In case E of the same run the margin was 59 ps. The bench also used the
ss, 105 C window (121 / 257 ps) at -40 C, because it picked the window from the supply alone.
The counter's own window at ss, -40 C opens 103 ps before FBO and closes 385 ps after it
(model window deck, run model_ss_m40 of the bias block's branch), so WIND arrives after FBO's
edge and the gated pair carries no offset at all.

**Fix.** Three changes in `cells/pfd.spice`.

1. EARLY gets its own window gates (two and2_1) on WIN itself, not on WIND, so the hold flops
   see REF's and FB's edges whenever the window opens more than a gate delay before them.
2. The hold flops are cleared by a pulse after the stretched window's fall (an inverter, a
   clkdlybuf4s50 and a nand2), not held in reset while WSD is low. Released by WSD's rise, the
   flops would race the WIN-gated edge at the opening, and the slip needs a REF already high
   there to set HR. A clkdlybuf4s15 pulse was tried first: it stays below half-supply for about
   150 ps at ss, -40 C and did not clear the flops (scratch run of run pfdearly1_ssm40's deck,
   every read 1).
3. The capture clock is the o21ai of the filter outputs and the held pair, without DONEB. The
   hold flops already keep the first edge of each input, so a REF edge that restarts a stalled
   ring cannot move the grant, and DONE had no other part in the capture. A near tie now has
   until the clear pulse, at least 1 ns after the window's close, to resolve.

Dummy dfrtp_1 clock pins, held in reset, stay on REFG and FBG where the hold flops were, so the
detector's gated clocks keep their load. WIN carries two and2 inputs more, and REFO and FBO one
each, alike.

After power-up the hold pair is cleared only at the end of the first window, so the first grant
may be stale.

**Window timing in the benches.** The pfdearly, deadzone and pfd benches now pick the window
for the condition. A `.param` cannot read the temperature in ngspice (`temper` is undefined
there), but a B source can, so WIN is a B source on a pair of nodes that hold win_a and win_b.
The supply tells ff (1.89 V) and tt (1.8 V) apart. At 1.71 V, `temper` below 30 tells
ss, -40 C, and a kit nfet_01v8 1/0.15 at 0.9 V on gate and drain tells ss, 105 C (27.6 uA)
from ff, 105 C (49.0 uA). Each bench prints the pair it used.

| condition | win_a (WIN up before FBO) | win_b (WIN down after FBO) | source |
|---|---|---|---|
| tt | 241 ps | 166 ps | model window deck, run last_tt |
| ss, 105 C | 121 ps | 257 ps | model window deck, run end_ss |
| ff, -40 C | 290 ps | 109 ps | model window deck, run last_ff |
| ss, -40 C, 1.71 V | 103 ps | 385 ps | model window deck, run model_ss_m40 (bias block's branch) |
| ff, 105 C, 1.71 V | 269 ps | 228 ps | model window deck, run model_ff_105 (bias block's branch) |

The crossings' pairs come from runs on the bias block's branch, whose counter and PFD are the
same as here and whose bias sets the ring's band. At ss, -40 C the div bench puts SEL's rise
96.2 ps before the natural edge at the ring node (run h/div6_ss_m40), 46 ps less than at
ss, 105 C. A scratch run of the pfdearly deck at ss, -40 C with win_a at 60 ps still read
early_close_lead 1, early_close_lag 0 and a capture 1270 ps after FB.

**Results.** Runs on the netlist as committed from 25841f0 on (schematic PFD, drawn and
extracted pump).

| figure (bench pfdearly) | tt | ss | ff | ss, -40 C | ff, 105 C, 1.71 V |
|---|---|---|---|---|---|
| run | pfdearly3_tt | pfdearly3_ss | pfdearly3_ff | pfdearly3_ssm40 | pfdearly3_ffhot |
| early_lead / early_lag | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 |
| early_close_lead / early_close_lag | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 |
| early_close_capture_ps | 811.4 | 1151.6 | 600.5 | 1254.0 | 735.2 |
| close_win_lead_ps / close_win_close_ps | 240.4 / 166.5 | 120.4 / 257.5 | 289.3 / 109.6 | 102.5 / 385.5 | 268.3 / 228.6 |

Scratch runs of the pfdearly3_ff and pfdearly3_ssm40 decks with the inner nodes written give the
margin from the capture clock to the clear pulse in case F (times from FB's edge, REF leading or
lagging by 2 ps).

| event | ff | ss, -40 C |
|---|---|---|
| WIND rises (detector only) | -226 ps | +4 ps |
| REFE, FBE rise | 66-70 ps | 114-118 ps |
| capture clock rises | 449-452 ps | 910-953 ps |
| DONE rises (no longer in the clock) | 579-581 ps | 1099 ps |
| clear pulse HCLRB falls | 803-804 ps | 1719-1727 ps |

Before the change the same bench gave early_close_capture_ps 851.2 at tt and 1245.4 at ss (runs
pfdearly0_tt, pfdearly0_ss) and no capture at ss, -40 C (run pfdearly0_ssm40). The model's
flags deck of run model_ss_m40, rerun by hand with this PFD in its cells (scratch), read EARLY
0, 0, 1, 1 at -8, -2.5, +2.5 and +8 ps.

The pfd bench's cases D and T now take the same window pairs. Its rows on the changed PFD:

| row (bench pfd) | tt | ss | ff | ss, -40 C | ff, 105 C, 1.71 V |
|---|---|---|---|---|---|
| run | pfd3_tt | pfd3_ss | pfd3_ff | pfd4_ssm40 | pfd3_ffhot |
| pfd_wide_toggle / pfd_wide_narrow | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 |
| pfd_slip_one_pulse | 1 | 1 | 1 | 1 | 1 |
| pfd_slip_up (ps) | 218.75 | 188.99 | 237.02 | 175.42 | 224.43 |
| pfd_slip_early | 1 | 1 | 1 | 1 | 1 |
| pfd_release_margin (ps) | 33.50 | 48.87 | 26.26 | 59.79 | 30.68 |
| pfd_late_one_dn / pfd_late_no_up | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 |
| pfd_late_dn_spread (ps) | -4.94 | 1.76 | 1.44 | -6.19 | -0.40 |
| pfd_late_dn_close (ps) | 1345.46 | 1846.60 | 1026.80 | 1966.11 | 1195.50 |
| pfd_own_reset (ps) | 554.0 | 645.3 | 480.1 | 685.3 | 491.7 |

Every row is met. The release margin at ff is 1.26 ps above its row. Run pfd3_ff's deck with the
PFD before this change gave 28.6 ps (scratch). The dummy clock pins wired exactly as the old hold
flops (D high, reset on WSD) gave 26.32 ps (scratch), so the loss is not in REFG's load. The old
PFD with two more and2 inputs on WIN, REFO and FBO gave 27.16 ps (scratch), so about 1.4 ps of
it is WIN's added load, and the rest was not traced.

**Dead zone.** The deadzone bench on the changed PFD (runs dz3_*):

| figure (bench deadzone) | tt | ss | ff | ss, -40 C | ff, 105 C, 1.71 V |
|---|---|---|---|---|---|
| win_lead_ps / win_close_ps | 241 / 166 | 121 / 257 | 290 / 109 | 103 / 385 | 269 / 228 |
| dead_zone (gain_ratio) | 0.875 | 0.602 | 0.840 | 0.110, missed | 0.842 |
| deadzone_early_sign | 1 | 1 | 1 | 1 | 1 |
| deadzone_early_flip (ps) | -0.5 | -0.5 | -0.5 | +0.5 | -0.5 |
| zero_ps | 2.84 | 0.93 | 8.19 | 140.64 | -1.97 |
| deadzone_early_vs_zero (ps) | -3.34 | -1.43 | -8.69, missed | -140.14, missed | +1.47 |
| deadzone_gate_width (ps) | 10.71, missed | -23.40, missed | 29.31, missed | 51.65, missed | 8.62 |
| deadzone_make_before_break (ps) | 70.6 | 111.0 | 43.2 | 88.9 | 60.9 |

The gate widths at tt, ss and ff are those of the pending list's run AA to 0.01 ps, so the pump
sees the same pulses. EARLY's flip is -0.5 ps there: a tie at zero offset now reads REF first, so
the flip lies between -1 and 0 ps, and early_vs_zero moves with the 1 ps step (-2.35 / -0.42 /
-8.03 ps in run AA).

At ss, -40 C the dead zone is the detector's window gate, not only the pump. The same deck with
other window pairs (scratch runs of run dz3_ssm40's deck) gave these figures.

| WIN up before FBO / down after FBO | gain_ratio | zero_ps | gate_width_ps |
|---|---|---|---|
| 103 / 385 ps (the counter's, run dz3_ssm40) | 0.110 | 140.64 | 51.65 |
| 121 / 257 ps (the ss, 105 C pair the bench used before) | 0.401 | 37.66 | 51.65 |
| 250 / 385 ps | 0.910 | 16.16 | 51.65 |

The detector's gates take WIND, WIN through a buf_1 that takes about 110 ps at ss, -40 C, and
the buffer is there so that the reset release comes before a gated clock (pfd_release_margin).
With the counter's 103 ps, WIND rises after FBO's edge, both detector flops are clocked by the
window's edge, and the charge hardly moves with the offset. The pump's switches set the gate
width and most of the rest of zero_ps (16 ps with an early window). EARLY no longer shares the
detector's gates, so its flip is unaffected (+0.5 ps).

**Tried, not kept.**

- A clkdlybuf4s15 clear pulse for the hold pair (see Fix, item 2).
- The dummy clock pins wired as the old hold flops (D high, reset on WSD): release margin
  26.32 ps at ff against 26.26 ps held in reset (scratch), so the simpler wiring stays.
- The detector released before the window, in scratch only. The gates XGR and XGF took WIN in
  place of WIND, and the window term of the reset became the nand2 of DONEB and the hold pair's
  clear pulse (HCLRB) in place of the o21ai on WIN, WSD and DONEB, so the detector is reset by
  its own comparison, by DONE, and for one pulse after the stretched window falls. The deadzone
  deck at ss, -40 C with the counter's window then gave gain_ratio 0.906, zero_ps 16.14 and
  early_flip_ps +0.5 (against 0.110, 140.64 and +0.5). The pfd deck there met every row but
  pfd_release_margin, which no longer measures anything (the reset is released long before the
  window opens, and the bench read -12029.5 ps), and slip_net_ps rose to 295.99 ps, 4 ps under
  its row's 300 ps, because the slip's UP no longer waits for the buffer. It changes the
  detector's timing at every corner, which the model and loop benches rest on, and it was run
  at ss, -40 C alone, so it is not in the cells. It is the direct cure for the dead zone at
  ss, -40 C above.

**Not run.** The model and loop benches were not run on the changed PFD. Only the model's flags
deck was rerun by hand, at ss, -40 C. The pfd, pfdearly and deadzone benches were run at the five
conditions above. The pfdearly deck with win_a at 60 ps was run at ss, -40 C only.
