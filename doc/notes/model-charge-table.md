# Model: the DN charge slope at ff was read across the charge's bump near zero

**Seen.** After the 100 ps REF-late step the transistor loop's errors fit G = 0.182 and the
model's 0.264 at ff, 30.96 % apart (run loop, ff, out build/work/loop8_ff). The model's DN
slope was 1.119 Idn, read from the charge deck's copies at -15 and 0 ps. In the transistor
loop the step's comparison (from a lock at +13.4 ps to -86.5 ps) put -2.47 fC into the
filter, read as C1 dVCP + C2 dVC over that period from the run's lock.dat. The model put
-3.12 fC there. UP and DN widths followed the error to within 3 ps (UP 371 to 354 ps, DN 357
to 441.5 ps), so the difference lies in the charge and not in the detector's timing.

A scratch copy of the charge deck with 18 copies at ff (cells as in that run, out
build/work/M/scan1) gave these slopes of charge against REF's lead, with Iup = Idn = 29.2 uA
at ICP 3 and VCP 0.85 V:

| REF lead (ps) | slope |
|---|---|
| -110 to -40 | 0.78 to 0.81 Idn |
| -40 to -30 | 0.95 Idn |
| -30 to -5 | 1.11 to 1.21 Idn |
| -5 to 0 | 0.97 Idn |
| 0 to +5 | 0.73 Iup |
| +5 to +20 | 0.42 to 0.49 Iup |
| +20 to +40 | 0.55 to 0.73 Iup |

**Cause.** The charge is not two straight lines through zero. Copies 15 ps either side of
zero read the bump from -30 to -5 ps as the slope of the whole DN side, but a 100 ps step
spends most of its range where the slope is 0.8 Idn.

**Fix.** The charge deck now runs copies at -120, -80, -40, -20, -10, 0, +10, +20 and +40 ps,
three to a deck (one deck of 18 copies ran 1138 s at ff, and three decks of three ran 204 s).
The model interpolates the measured charges and carries the outer segments on past the ends,
scaled by the pump's current at the code and VCP as before. `pump_gain_up` and
`pump_gain_dn` are now the slopes from zero to the outer copies (0.579 and 0.894 at ff).
The small-signal slope that sets G, the bandwidth and the ICP thresholds is averaged over
10 ps either side of the error, because a one-sided slope at the copy at zero flips with the
sign of a lock error of a tenth of a picosecond. A parameter file with the old three copies
gives the old charge at every error, and its small-signal slope is then the mean of the two.

**Result.** All figures come from the schematics at ff.

| run | step's charge, model | G, transistor / model | loop_gain_agreement | model_agreement |
|---|---|---|---|---|
| loop, ff, out build/work/loop8_ff (before) | -3.12 fC | 0.182 / 0.264 | 30.96 % | 14.43 % |
| that run's comparison replayed with the new charge decks (scratch, out build/work/M/charge_ff) | -2.62 fC | 0.182 / 0.236 | 22.89 % | 10.19 % |

Run loop, ff, out build/work/M/loop_ff1 made no comparison. It read cp, bias and div8 as of
18:46 to 19:09 UTC, chose ICP 2 and a trim preset of 4, and its lock deck did not lock. Over the
saved span VC sat at 1.203 V, no UP or DN pulse came, and FB moved about 177 ps a period
against REF, so the bench stopped before the model was run. The lock deck does not use the
model.

The replayed row is still missed. From the second period after the step the model's errors come
within 4 ps of the transistor loop's, but the first is 22.2 ps against 12.0 ps. The ring's
rate lags VC in the transistor loop. Fitted to the ring's cycle periods after the step
(the run's lock.dat, each cycle's period less its position's period in lock), a first-order
lag from VC to the rate leaves 500 fs rms at 3 ns, against 683 fs with no lag. The model
takes the rate from VC at once. In the replay above, a lag of 3 ns puts the model's G at
0.209 (12.95 % apart, model_agreement 4.67 %), and 4 ns at 0.203 (10.02 %, 4.21 %). Those
lags are fitted to the loop, so they are not part of the model.

**Next.** Measure the ring's response to a step of VC on the ring deck at each corner and
give the model that lag, then rerun the comparison at every corner.

**Model bench at tt.** Run model, tt, out build/work/M/model_tt1 read the cells as of 18:46
(cp), 18:48 (bias) and 19:09 UTC (div8), changed since runs M. It ran a first version of this
fix, which took the slope of the segment on the error's side, and gave a bandwidth of 4.17 to
9.17 MHz. Recomputed from that run's parameter file with the averaged slope, it gives 2.52 to
7.08 MHz. From the parameter files of runs M in tests/cases the averaged slope gives 4.85 to
7.04 MHz at tt (4.02 to 5.77 MHz before), 4.40 to 5.37 MHz at ss (3.72 to 4.48 MHz) and 4.72 to
6.52 MHz from 85 to 100 MHz at ff (9.87 MHz at most before). This note follows
`model-charge-slope` where they disagree.
