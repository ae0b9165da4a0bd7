# Pump: gate width met by balanced drivers, at the cost of more DN charge at zero offset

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

