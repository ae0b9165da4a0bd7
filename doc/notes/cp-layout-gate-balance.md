# Pump: switch gate width and the DN charge at zero offset on the extraction

**Seen.** On the extracted pump the deadzone bench's gate_width (each switch's pfet conduction time
less its nfet's, read at half-supply) is +10.71 ps at tt and +29.31 ps at ff (runs y/dz_tt,
y/dz_ff) against ±10 ps, and a one-chain copy of the deck at zero offset (runs s11/chain: the bench's
chain with the corner's models, the kit's cell netlists and the extraction of commit fdb81f7) gives
+10.71 / -23.4 / +29.31 ps at tt / ss / ff: the ss figure is new (the bench's own ss run on the extraction had not
been made before run R, CI on a clean clone of fdb81f7, which gives the same three figures). The same chain gives the charge at zero offset, -0.075 / -0.018 /
-0.203 fC.

**Attempt 2 (after doc/notes/cp-layout-gate-skew.md): balance each inverter of cp_gate.** The
spread comes from the driver's inverters each stretching or shortening the pulse by their own
rise-fall difference, which moves with the corner: the NG path has three (H, A, B), the PG path two
(H, C), and C (N 0.42, P 0.8) drives the heavier PG wire with a weak pfet. Runs s11/chain of the
one-chain deck with the driver devices resized in the extraction (A, B, C as N/P widths, L 0.15,
H unchanged):

| A | B | C | gate width tt / ss / ff (ps) | charge at zero tt / ss / ff (fC) |
|---|---|---|---|---|
| 0.7/1.0 | 0.6/1.3 | 0.42/0.8 (drawn) | +10.7 / -23.4 / +29.3 | -0.075 / -0.018 / -0.203 |
| 0.42/1.0 | 0.8/2.0 | 1.0/2.5 | -8.5 / -8.2 / -7.9 | -0.296 / -0.166 / -0.441 |
| 0.42/1.0 | 0.8/2.0 | 1.0/2.2 | -3.2 / -1.2 / -3.3 | -0.343 / -0.199 / -0.500 |
| 0.42/1.0 | 0.8/2.0 | 1.0/2.0 | +4.5 / +6.4 / +4.5 | -0.375 / -0.220 / -0.537 |
| 0.6/1.5 | 1.2/3.0 | 1.5/3.75 | -3.7 / -6.0 / -6.0 | -0.142 / +0.258 / -0.409 |

Inverters with their pfet about 2.4 times their nfet hold the gate width within a few ps at all
three corners. A transmission gate in the PG path (to match the NG path's extra inverter) was also
tried, sizes 0.42-0.84 um and L 0.15-0.5: it moved the two edges by different amounts and left
-14 to -81 ps, so it was dropped.

**Why the charge moves.** 0 V sources in the extraction between each side's VCP switches and VCP
(runs s11/chain) give, at tt, UP 13.37 fC and DN -13.45 fC with the drawn driver, and UP 13.18 fC and DN
-13.58 fC with the balanced one (0.42/1.0, 0.8/2.0, 1.0/2.2). The UP current leaves A, above VCP,
so its switch conducts mostly through the pfet, whose gate must fall to about A - |Vtp|, well below
half-supply; the DN current enters B, below VCP, through the nfet, which turns on nearer half-supply.
Read at half-supply, equal widths therefore give UP the shorter conduction: about 14 ps of Icp
less UP than DN at tt. The drawn driver's pfet-long skew (+10.7 ps) was what held the charge near
zero.

With the balanced driver, the UP side's two pfet switches widened from 8 to 10 and 12 um (the two
switches of the side still equal, runs s11/chain) give -0.291 / -0.124 / -0.465 and -0.234 / -0.053 /
-0.428 fC: about 0.03 fC a micron, too little to carry the DN excess alone.

**Not kept.** The balanced driver meets deadzone_gate_width at every corner in these runs, but it
takes the charge at zero offset from -0.20 to -0.50 fC at ff, where the loop's trim already stands
at +14 of +15 (run y/loop_ff), so the trim could no longer null it there and
deadzone_early_vs_zero would grow at tt and ff. The two rows ask for opposite skews of the same
driver: the next attempt has to take out the DN excess elsewhere (the UP switch's pfet, or the
trim's zero point) before the driver is balanced. cells/cp.spice and layout/cp.py are unchanged
by this attempt.

**Where the DN excess comes from (read, not mended).** The same chain with the 0 V sources, its
switch currents sampled every 50 ps (runs s11/chain, tt, the drawn driver): the UP and DN pins rise
at 0.90 ns and fall at 1.42 ns, the DN current through its VCP switch reaches -47 uA at 1.20 ns
(an overshoot of the 29 uA Icp) while the UP current is still 13.5 uA, reaching 34-40 uA only at
1.25-1.30 ns; after the pins fall both ring (UP +69 uA at 1.50 ns, -15 uA at 1.60 ns) for about
200 ps. At VCP = 0.85 V neither device of a transmission gate has much overdrive (A and B sit
within 0.1 V of VCP), so each switch turns on late in its gate's swing, and the UP switch, which
conducts through its pfet, later than the DN one. The charge at zero offset is the small difference
of two such distorted pulses, so it moves with every change of edge or load (the driver here, the
buffer in doc/notes/cp-layout-buffer-ringing.md). The next attempt is at the switches themselves:
low-threshold devices (nfet_01v8_lvt and pfet_01v8_lvt, which the kit has) would turn on earlier
in the gate swing on both sides, at a cost in off-state leakage onto VCP that the HOLD and droop
rows would have to show.


**Attempt 3: low-threshold switches with the balanced driver.** Runs s12/lvt: the one-chain deck
at zero offset (about 50 s and 1.1 GB a run) on the extraction of commit 321b6b6, with the
switch devices' models and sizes edited in the extracted netlist, at the project's corners (tt
27 C 1.8 V; ss 105 C 1.71 V; ff -40 C 1.89 V). The LVT pfet has no model bin below L 0.35, so
every LVT pfet is at L 0.35; the LVT nfets stay 4/0.15.

| switch devices | driver | charge at zero tt / ss / ff (fC) | gate width tt / ss / ff (ps) |
|---|---|---|---|
| drawn (standard, 4/0.15 and 8/0.15) | drawn | -0.075 / -0.018 / -0.203 | +10.7 / -23.4 / +29.3 |
| all LVT, pfet 8/0.35 | drawn | +0.577 / +0.593 / +0.556 | +27.1 / +5.3 / +41.0 |
| pfets LVT 8/0.35 | drawn | +0.415 / +0.497 / +0.474 | +28.6 / +7.5 / +42.6 |
| nfets LVT | drawn | +0.000 / +0.125 / -0.225 | +8.9 / -27.8 / +27.5 |
| standard, pfet 8/0.35 | drawn | -0.160 / -0.679 / -0.270 | -3.2 / -33.0 / +24.4 |
| all LVT, pfet 8/0.35 | balanced | +0.675 / +0.666 / +0.611 | +6.1 / +9.5 / +5.6 |
| all LVT, pfet 3.5/0.35 | balanced | -0.121 / -0.070 / -0.199 | -1.7 / +2.1 / -1.7 |
| all LVT, pfet 4/0.35 | balanced | -0.053 / -0.001 / -0.130 | +1.8 / +2.8 / +1.9 |
| all LVT, pfet 4.5/0.35 | balanced | +0.023 / +0.070 / -0.055 | +2.3 / +3.5 / +2.4 |
| all LVT, pfet 5/0.35 | balanced | +0.102 / +0.144 / +0.024 | +2.8 / +4.2 / +2.8 |

At the same widths the LVT switches overshoot to UP charge: the 8/0.35 pfet has about 20 fF of
gate when on against 7.4 fF for 8/0.15 (runs s12/lvt/cv), which both widens its gate pulse and
adds to the charge it moves. The LVT pfet's width then sets the balance at about 0.15 fC a
micron, and the spread between corners drops from 0.185 to about 0.125 fC. With the balanced
driver, all-LVT switches and the pfet at 4.5/0.35, the charge at zero offset is within 2.3 ps of
Icp at every corner and the gate width within 3.5 ps; make-before-break stays at 41 ps or more.
Read as ps of Icp (the drawn pump's early_vs_zero of -2.32 / -0.42 / -7.85 ps in run R follows its
charge of -2.6 / -0.6 / -7.3 ps), that would also bring deadzone_early_vs_zero within ±4 ps and
give the loop's trim its range back at ff. The whole deadzone and loop benches were not run on it.

Costs seen in the same runs: the leakage onto VCP with both switches of each side off rises at
105 C from -0.17 pA to -20.7 pA (the nfets' junction leakage, about 14 pA each, is no longer
cancelled by the narrower LVT pfets' junctions), about 0.2 aC a reference period; the pump
bench's largest current mismatch at ss and 1.2 V (ICP code 7) rises from 0.94 % to 2.32 %
because the narrow pfet drops more, while the code-3 mismatch is unchanged within 0.01 %.

**Attempt 3 drawn (runs s12/drawn, not in the cells yet).** The candidate was drawn in a copy of
layout/cp.py: the eight switch devices LVT (nfet 4/0.15, pfet 4.5/0.35), the balanced driver, an
LVTN box (125, 44) 0.2 um past each switch island, because the kit's LVS keeps standard and LVT
devices as separate classes. DRC (with Magic's full rules) gave no violation and LVS matched; the
area is 33 439 um². The first drawing left -0.150 fC at ff: the wider pfet islands put A's met4
column between the A switches' gate track ends, so it coupled to one switch's gate only and the
two gate charges no longer cancelled (found by moving groups of extracted capacitors). The column
search now keeps A's and B's columns clear of those ends, which gave -0.043 fC at ff.

| figure (extracted) | tt | ss | ff | run R (drawn pump), tt / ss / ff |
|---|---|---|---|---|
| charge at zero offset, one chain (fC) | +0.012 | +0.065 | -0.043 | -0.075 / -0.018 / -0.203 (s11/chain) |
| deadzone gain_ratio (≥ 0.5) | 0.861 | 0.569 | 0.861 | 0.877 / 0.601 / 0.858 |
| deadzone early_vs_zero (±4 ps) | +0.92 | +3.81 | -2.69 | -2.32 / -0.42 / -7.85 |
| deadzone gate_width (±10 ps) | +1.65 | +2.49 | +2.02 | +10.71 / -23.40 / +29.31 |
| deadzone make_before_break (≥ 10 ps) | 58.5 | 86.1 | 41.3 | |
| pumptran buf_err (±1 mV) | -1.08 | -2.37 | -0.10 | -1.16 / -2.50 / +0.02 |

The deadzone bench (`signoff sim signoff/gavotte.toml deadzone --corner c` on the drawn candidate)
meets every one of its rows at the three corners, with ss's early_vs_zero close to its limit. The
pump bench's mismatch rows stay met; the leakage onto VCP at ss is -25 pA, and with slow devices at
1.71 V and -40 C, VCP at 1.2 V and ICP code 7, node A reaches 1.34 V against the 1.37 V where the UP
cascode leaves saturation (1.29 V with the standard switches). The buffer's settling is unchanged.

**The loop at ff on attempt 3 (run s12/drawn/loop_ff, `signoff sim signoff/gavotte.toml loop
--corner ff` on the drawn candidate): worse.** The loop locks, and its trim now settles at +12
(preset +10, 3 codes left above against 4; the trim deck's charge at code 0 is -0.172 fC against
-0.226 fC in run T), but DJ is 29.8 ps against 20 (7.97 ps in run T): the loop locks with 28.2 ps of
phase error (7.4 ps in run T), the UP pulse 28.5 ps wider than DN (7.2 ps in run T), and one period
in eight is 1225 ps (1244 ps in run T). The fitted loop gain is 29.2 % below the model's (0.1375
against 0.1941; 18.4 % in run T) and model_agreement is 8.4 %. At ff the loop runs ICP code 2 (21.4
uA), where the one-chain and deadzone decks run code 3 (29 uA), so the charge at zero offset weighs
more there, but that alone does not give 28 ps. Not traced in this session: the LVT pfet's larger
gate (1.58 um² against 1.2 um²) and its charge at the smaller current, and the loop's lock at the
other corners, are the next things to read. Attempt 3 is therefore not taken into the cells: it
meets the deadzone rows and misses dj_injected at ff.
