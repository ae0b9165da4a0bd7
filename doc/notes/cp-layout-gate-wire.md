# cp: switch gates carried 36-50 fF of drawn wire

**Seen.** In the first complete layout of the pump (layout/cp.py, DRC clean), every net that
joins more than one track channel runs up a met4 column of the spine on the right. Magic's
extraction of that layout put 36-50 fF of wire on each switch gate (NU1 50 fF, of which 18 fF lay
between NU1 and NU2 alone), against the 0.5 fF that cp_gate used to estimate. A 4/0.15 nfet
gate is about 6 fF, so the drivers' last stages would have seen eight times their load, and the
make-before-break timing of cp_gate would no longer hold.

**Cause.** Each driver output (the drain of XMBN or XMCN in the NMOS row, of XMBP or XMCP in the
PMOS row) rose into one channel while the switch gate fell into another, so each of these eight
nets had two or three tracks and a column about 45 um long, 0.4 um from its neighbour. Spacing
these columns and their tracks 1.0 um apart brought NU1 down to 43 fF only.

**Fix.** The nfet switches and the driver PMOS are drawn flipped (gates up, sources and drains
down), and the driver islands stand at the same x in both rows, ties included. Every driver
output and its switch gate then meet in the one channel between the two rows on a single shared
track, and none of the eight nets reaches the spine. A and B take the columns nearest the rows,
each beside a rail column, which halved their coupling to each other (5.8 to 3.0 fF).

| Magic extraction of the drawn pump, capacitance summed over each net | first layout | as built |
|---|---|---|
| NU1, NU2 | 50 fF, 50 fF | 17 fF, 17 fF |
| ND1, ND2 | 45 fF, 40 fF | 15 fF, 15 fF |
| PU1, PU2, PD1, PD2 | 36-42 fF | 11-13 fF |
| A, B | 33 fF, 35 fF | 34 fF, 27 fF |
| VCP, VBUF | 102 fF, 205 fF | 69 fF, 160 fF |

These figures come from the extracted layout, not from the schematic, and have no corner. The
"as built" column is `signoff extract signoff/pump.toml cp`. The extraction needs a match, so the
first layout was extracted with XRZ at l = 0.51 in a scratch copy of the schematic (see "cp: the
zero resistor cannot be drawn at l = 0.5"). Flipping the PMOS mirror row as well, so that XMPCU's
drain meets the pfet switches in one channel, raised A to 38 fF and was not kept.
