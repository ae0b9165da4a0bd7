# cp: on the drawn pump, UP's switches lagged DN's and the pfets conducted 40-60 ps too long

**Seen.** With the drivers drawn as cells (doc/notes/cp-layout-driver-coupling.md), the
deadzone bench on the extracted pump at tt gave gate_width 61.5 ps (limit ±10) and
early_vs_zero -7.8 ps (limit ±4); dead_zone itself was met at 0.871 (run x/dz_tt). The pump
left -0.80 fC at zero offset in the pumpcharge deck against -0.30 fC on the schematic, and the
loop bench's trim preset at ff went to +15, the end of the trim (run x/loop_ff, stopped).

**Cause.** Two things, read from one-comparison scratch runs of the pumpcharge deck on the
extraction (pc/dbg4). First, the drivers stood in the order GU1, GU2, GD1, GD2, left of the
switches, so the UP switch gates had the longer wires: NU1 50 um against ND1 26 um, and UP's
switches turned 12-25 ps after DN's on each edge. Second, the PG wires (6-9 fF) outweigh the
NG wires, and cp_gate's PG inverter (N 0.42/0.3, P 0.55) had been sized to slow PG by a few
ps on a schematic with 0.5 fF of estimated wire: drawn, the pfets conducted 42-53 ps longer
than the nfets.

**Fix.** The drivers alternate (GU1, GD1, GU2, GD2) and the B switches stand one driver
pitch right of the A switches, so each UP gate wire has its DN twin's length within 5 um. The
PG inverter is N 0.42/0.15 with P 0.8 (in cells/cp.spice and layout/cp.py alike); in the
scratch runs P 0.7 left +20 to +29 ps and P 0.9 -5 to -11 ps. The cascode XMPCU now has A on
its two inner strips, not its three outer ones, which took A's junction from 19 to 14 um2 but
moved the charge by only +0.005 fC. On the extraction of that layout, the pumpcharge deck gives
-0.54 / -0.37 / -0.64 fC at zero offset at tt / ss / ff (runs y/pc_tt, ss, ff; the schematic
before the change gave -0.30 / -0.09 / -0.80) and a charge gain of 0.866 / 0.835 / 0.822. In
scratch runs, taking every wire capacitance off A and B moved the charge by +0.10 fC and
taking all wiring off by +0.2 fC, so most of what is left is in the drawn devices' junctions,
not traced further; the trim takes it out.

**Still open.** On the extracted pump the loop at ff flips its trim at +14 of +15 (run
y/loop_ff: loop_trim_reach_high 1 against 4) and deadzone_early_vs_zero is -7.10 ps at ff
(run y/dz_ff), against +6 and -1.53 ps on the schematic (run C). Scratch runs of one comparison
at ff on the extraction (pc/dbg4), each with one group's junctions set to zero: the switches'
moved the charge at zero offset by -0.002 fC, the drivers' by -0.09 fC, the cascodes' and
mirrors' on A, B, AS and BS by -0.008 fC, the buffer output's by +0.064 fC. None of them
accounts for the shift, and the pumpcharge deck's charge at zero offset at ff (-0.64 fC) is
smaller than the schematic's (-0.80 fC), so the shift comes with the PFD driving the pump (the
deadzone and loop benches), not with the pump alone. Not traced further in this attempt.
