# bias: the constant-gm current moved 0.66-1.58x over temperature

**Seen.** The constant-gm core held IREF at 20.2 / 20.2 / 20.5 uA at tt / ss / ff only because
the sign-off corners pair slow devices with 105 C and fast ones with -40 C. At the crossings
the bias bench gave 13.3 uA at ss, -40 C, 1.71 V and 29.5 uA at ff, 105 C, 1.71 V (31.4 uA at
1.89 V), and the ladder, which took most of its low level from that current, gave hold levels
of 0.528 / 0.733 / 0.938 V and 0.787 / 0.947 / 1.107 V there (runs b0_ss and b0_ff, their
temperature and supply rows). With the low level at 0.787 V the ring bench at ff, 105 C,
1.71 V ran band 15 at 662.0 MHz, so 80 and 85 MHz fell in no band: ring_hold_cover 0,
ring_hold_overlap 44.6 % (run r0_ff105). The ring's fixed current would have followed IREF as
well, which the ring bench does not show because it feeds VBR from an ideal 20 uA source.

**Cause.** A beta multiplier in strong inversion sets I = 1/(4 k'n RS^2). Mobility falls by
about half from -40 to 105 C and res_high_po rises about 8 %, so the current rises about 1.5x
over the range at every corner, and the corners' own spread (ss -15 %, ff +24 % at one
temperature) adds to it at the crossings.

**Fix.** Two self-biased loops, one rising and one falling with temperature, are summed at
every output with the weights that make the sum flat:

- The rising loop is a beta multiplier with both NMOS in weak inversion (MNP2 = 8 x MNP1 over
  RP), so its current is n VT ln 8 / RP, about 3.7 uA.
- The falling loop sets RC at the VGS of a wide NMOS in weak inversion through a follower
  (VGS over R, about 3.5 uA). Its mirror is pfet_01v8_lvt, and a 1.8 pF MOS capacitor on the
  high-impedance node Y makes that node the dominant pole.
- Every output takes one copy of each loop: 0.55 falling-loop units to one rising-loop unit
  for IREF (through a 5 uA diode and a 4x NMOS mirror), VBR and VBBUF, and 1.75 to one for the
  ladder, whose current must fall as its resistance rises with temperature.
- Every resistor is res_generic_nd (about +-6 % over the corners and +0.15 %/K), not
  res_high_po (+10 / -12 %). The ladder is now a 5 uA current into a string to VSS, with no
  string from VDD and no top switch, so the levels hold over corner, temperature and supply.
- Each loop has its own start-up: a weak pull-up (pfet 0.42/20) on a sense node, a sense
  device that pulls it down once the loop runs (a copy of MNP1 at NGP, an NMOS at Y), and a
  start device from the loop's PMOS gate to VSS. No start device ties two diodes together,
  so the stacked state of doc/notes/bias-startup.md cannot form.

The low level is set to 0.61 V, not 0.65 V, because a level that no longer falls at ff must
still put band 15 under 640 MHz there at every temperature and supply. Scratch ring decks
(the ring bench's circuit, REF held low, VBR from an ideal source) gave band 15 at ff:

| VBR | VC | ff, -40 C, 1.89 V | ff, 105 C, 1.71 V | ff, 105 C, 1.89 V |
|---|---|---|---|---|
| 20 uA | 0.58 V | 566 MHz | 576 MHz | 607 MHz |
| 20 uA | 0.62 V | 608 MHz | 597 MHz | 634 MHz |
| 20 uA | 0.65 V | 639 MHz | 611 MHz | 652 MHz |
| 23 uA | 0.62 V | 648 MHz | 615 MHz | 658 MHz |

The last row is why the resistors are res_generic_nd. With res_high_po the summed current was
flat in temperature but 15 % high at ff, which puts VBR at 23 uA there. With
res_generic_nd the current that feeds VBR stays within 19.8-20.2 uA over the three corners at
-40 and 105 C and 1.71 and 1.89 V (scratch operating points of the cell), so the ring bench's
ideal 20 uA source stands for it.

Three other plans were tried in scratch decks and dropped before the cell was written. The
falling loop on a pfet_01v8 mirror had no headroom at ss, -40 C, 1.71 V (its diode needs
1.27-1.29 V there, and the follower's drain sat at the level of its source). Without the
capacitor on Y the falling loop oscillated at a few MHz. A single loop with a resistor across
the weak-inversion diode (a MOS form of the current-mode bandgap) had its two crossings close
together, and its start-up either held a false state or relaxed against the loop.

Bias bench, schematic (runs bias_tt, bias_ss, bias_ff at the corners, bias_ss_m40 and
bias_ff_105 at the crossings; before: runs b0_tt, b0_ss, b0_ff):

| condition | IREF (uA), before / after | hold levels (V), before | hold levels (V), after | power (uW), after |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 20.20 / 20.17 | 0.650 / 0.849 / 1.049 | 0.611 / 0.858 / 1.060 | 155.1 |
| ss, 105 C, 1.71 V | 20.22 / 19.55 | 0.694 / 0.870 / 1.046 | 0.612 / 0.860 / 1.063 | 142.5 |
| ff, -40 C, 1.89 V | 20.47 / 21.01 | 0.611 / 0.833 / 1.055 | 0.608 / 0.855 / 1.056 | 169.5 |
| ss, -40 C, 1.71 V | 13.33 / 20.10 | 0.528 / 0.733 / 0.938 | 0.609 / 0.855 / 1.056 | 147.8 |
| ff, 105 C, 1.71 V | 29.55 / 19.76 | 0.787 / 0.947 / 1.107 | 0.598 / 0.840 / 1.038 | 143.8 |

Over all fifteen conditions of the three runs at the corners (each corner at its own
condition and at -40 / 105 C with 1.71 / 1.89 V), IREF spans 19.55-21.04 uA, the levels
0.598-0.622, 0.840-0.874 and 1.037-1.080 V, and the power 142.5-169.5 uW. started is 1 at
every one of them, and bias_off is at most 0.0083 uA at the corners (0.165 uA at ff, 105 C,
1.71 V, from the lvt copies' leakage). Most of the remaining spread is the supply: IREF rises
4.6 % from 1.71 to 1.89 V, because the pump's diode moves MNI's drain with VDD.

Ring bench, schematic, at the bias's own hold levels (VBR from the bench's 20 uA source):

| run | condition | range_low | range_high | band_overlap | ring_hold_overlap | ring_hold_cover | band 15 at VL | band 0 at VH |
|---|---|---|---|---|---|---|---|---|
| r0_ff105 (before) | ff, 105 C, 1.71 V | 529.2 MHz | 1148.1 MHz | 85.0 % | 44.6 % | 0 | 662.0 MHz | 1136.5 MHz |
| ring_ff_105 | ff, 105 C, 1.71 V | 529.2 MHz | 1147.8 MHz | 85.0 % | 75.0 % | 1 | 585.6 MHz | 1124.8 MHz |
| ring_ss_m40 | ss, -40 C, 1.71 V | 304.5 MHz | 1002.1 MHz | 82.5 % | 73.3 % | 1 | 352.8 MHz | 975.4 MHz |
| ring_tt | tt | 417.4 MHz | 1163.8 MHz | 85.9 % | 76.3 % | 1 | 485.2 MHz | 1135.4 MHz |
| ring_ss | ss | 344.7 MHz | 864.7 MHz | 69.4 % | 49.5 % | 1 | 379.0 MHz | 852.3 MHz |
| ring_ff | ff | 490.9 MHz | 1579.2 MHz | 93.3 % | 88.8 % | 1 | 596.0 MHz | 1520.9 MHz |

kappa (Kv/f) over 0.5-1.2 V spans 0.124-1.089 /V at ff, 105 C, 1.71 V (0.109-0.874 /V
before) and 0.185-1.459 /V at ss, -40 C. The wider hold range also raises ss's
hold_search_pct from -1.10 % (run ring_ss1, doc/notes/bias-hold-ladder-ff.md) to 2.57 %. The
pump's hold start-up (pumpstart bench, both ramps, each level) settles within 0.24 / 0.19 /
0.16 us at tt / ss / ff and 0.61 and 0.13 us at the two crossings (runs pumpstart_tt,
pumpstart_ss, pumpstart_ff, pumpstart_ss_m40, pumpstart_ff_105). With the supply already up, EN
rising brings IREF to half its value within 30-60 ns at tt, ss and ff and at ss, -40 C and
ff, 105 C, 1.89 V, and EN falling takes it back under 5 nA (scratch transients of the cell).

The model bench at ff, 105 C, 1.71 V (run model_ff_105, model figures on parameters measured
from the schematic) now contains and locks every reference: 80 and 85 MHz in bands 15 and 14,
ICP codes 4 and 5, kappa 0.27-0.59 /V, bandwidth 2.56-6.55 MHz, no peaking, lock 0.125 us,
model_failures 0, IREF scale 1.010. At ss, -40 C (run model_ss_m40) the bias block gives IREF
scale 1.038 and levels 0.609 / 0.855 / 1.056 V, and the ring's bands between them cover
349-975 MHz, but the model locks at none of the five references: the pump's UP path adds
0.066 of Iup to the charge slope against 0.630 on the DN side, the EARLY flag never flips and
the time-out deck's measure fails (model_failures 7). That is the pump's switching at ss,
-40 C, 1.71 V, not the bias.

At the sign-off corners the model bench gives bandwidth 2.61-5.90 MHz at tt, 1.85-4.21 MHz at
ss and 4.79-6.68 MHz at ff, with model_failures 0 at each (runs model_tt, model_ss,
model_ff). The previous cell in the same tree gave 2.66-3.15 MHz at ss (run
model_ss_oldcell).

**Still open.**

- bandwidth_min is missed at ss, 1.85 MHz against 2 MHz (run model_ss). 85 MHz locks in
  band 3 at VC 0.870 V, just above the mid level (0.860 V), where the model takes Kv as the
  secant from the mid to the high level (kappa 0.227 /V). The other four references lock
  below the mid level and use the steeper secant from the low level (0.39-0.44 /V). Every
  reference at ss is at ICP code 7, the top code, in both cells, so nothing makes up the
  lower kappa. The previous cell passed (2.66 MHz, run model_ss_oldcell) because all five
  references locked below its mid level. A quadratic through the three points puts the local
  kappa near 0.30 /V at 0.870 V. The fix is an ICP range with room above code 7 at ss or a
  Kv(VC) in the model with more points, not a hold level placed for one reference.
- ring_ref_shift grows at the lower low level, where it is worst: 0.144 % at tt, 0.151 % at
  ss, 0.216 % at ss, -40 C and 0.119 % at ff, 105 C, 1.71 V against 0.08 % (runs ring_tt,
  ring_ss, ring_ss_m40, ring_ff_105), against 0.130 % at tt and 0.117 % at ss at the earlier
  levels (runs h/ring2_tt and ring_ss0). It is 0.062 % at ff (run ring_ff). The row was
  missed at tt and ss before.
- ring_tap_diff is 3.38 ps at ss, -40 C (run ring_ss_m40), 2.27 ps at ss and -0.88 ps at ff,
  as before.
- The loop and deadzone benches were not run with the new cell. benches/loop.py still
  forces VCP and VC for its operating point to 0.65 / 0.85 / 1.05 V x VDD / 1.8 V, the
  previous levels.
- Mismatch is not in any row. Thirty seeds of the kit's mismatch models at tt (scratch
  operating points) give IREF 20.0 uA with sigma 0.63 uA, VBR's current 20.0 uA with sigma
  0.48 uA and the low level 0.612 V with sigma 16.5 mV (0.582-0.649 V). The previous cell,
  seeded the same way, gave sigmas of 1.23 uA, 0.96 uA and 18.7 mV. Longer ladder copies
  (L = 4) took the level's sigma to 12.7 mV in scratch and were not kept, because the ring
  runs above were made on this cell.
