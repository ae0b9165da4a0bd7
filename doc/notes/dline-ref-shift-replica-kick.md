# dline: the REF level shift comes from the replica stage's edges, not from the idle leg

**Seen.** After the clocked-inverter legs (doc/notes/dline-mux-clocked-legs.md) the ring bench
still read `ref_shift_pct_max` 0.130 % at tt and 0.135 % at ss, above the row's 0.08 %.
A scratch copy of the bench's tap run (ss, band 0, VC 0.65 V, steps of T/500, scratch R/sh0,
ss) gives the ring's periods after its release with and without REF's edges:

| period | with REF's edges (ps) | REF held low (ps) |
|---|---|---|
| PH0 rise 2 to 3 | 1359.65 | 1359.65 |
| rise 3 to 4 (REF rises) | 1358.59 | 1361.14 |
| rise 4 to 5 (REF falls) | 1361.40 | 1362.55 |
| rise 5 to 6 | 1364.37 | 1363.44 |
| bench figure | -0.142 % | 0.003 % |

With REF held at one level for 14 ns (reltol 1e-4, scratch R/st0, ss) the periods settle to
1365.0 ps with REF low and 1365.3 ps with REF high, about 0.02 %.

**Cause.** The figure is set by REF's edges, not by REF's level. The idle leg does not load m
and mn by REF's level to any useful degree: its data devices sit at the rails and its select
devices, which are off, are the only devices on the output, so a change of REF's level moves
only the leg's inner nodes. Each REF edge, however, switches the replica stage XR, which shares
the head and foot rails (vbp, vbn) with D1 to D4. One of its head nodes dips and one of its foot
nodes rises, and the gate overlap and channel charge of the head and foot devices carry these
steps onto the rails. Both steps raise the ring's current, so the rising edge shortens the
period it falls in by 2.6 ps and the falling edge the next by 1.2 ps, and the rails ring back
in the period after. In free run XR switches only at REF's edges, so these are the only kicks
that the ring's own cycle does not contain.

**Attempt.** XR's rails were taken from vbp and vbn through high-poly resistors (w 0.35 um,
l 4 um each), so that its kicks stay on its own gates and only their slow remainder reaches
the ring. Other ways were tried in the same scratch deck first. Tap run at VC 0.65 V, band 0
at ss and band 15 at ff:

| XR's rails | shift, ss | tap difference, ss | shift, ff | tap difference, ff | scratch runs |
|---|---|---|---|---|---|
| shared, as committed | -0.142 % | 1.22 ps | -0.068 % | -0.86 ps | R/s0, R/f0 |
| own mirror pair at 2 Ib | 0.020 % | -0.24 ps | 0.267 % | -3.47 ps | R/s1, R/f1 |
| through the resistors | -0.059 % | -0.74 ps | 0.008 % | -3.65 ps | R/s2, R/f2 |
| resistors, 1.35 pF MIM on vbpr and 0.65 pF on vbnr | 0.014 % | 1.66 ps | 0.164 % | -0.65 ps | R/s3, R/f3 |
| resistors, vbpr capacitor only | | | 0.111 % | -1.57 ps | R/f5 |
| resistors, vbnr capacitor only | | | 0.063 % | -2.35 ps | R/f6 |

The resistors alone were then run on the bench at ss (run R/ring_ss1, ss) against the committed
cell on the same tree (run R/ring_ss0, ss). The bench now runs its tap points at the bias
block's hold levels (0.694, 0.870 and 1.046 V at ss):

| cell | REF level shift, low / mid / high level | tap difference, low / mid / high level | hold_overlap_pct | run |
|---|---|---|---|---|
| committed | 0.117 / 0.081 / 0.033 % | 1.55 / 1.99 / 2.27 ps | 26.75 % | R/ring_ss0, ss |
| XR through the resistors | 0.059 / 0.046 / 0.040 % | -0.10 / 0.83 / 1.35 ps | 26.81 % | R/ring_ss1, ss |

The range, band overlap and hold cover rows were met in both runs. The ff bench was not run
in the time given.

All figures are from the schematic.

**Why the change was not kept.** The resistors meet the shift row at ss and ff and, at ss,
bring the tap difference from 2.27 ps to 1.35 ps, but at ff they move it from -0.86 ps to
-3.65 ps (scratch). On its own, lighter rail XR's kick stays
local, so its head node dips further and rp's edge becomes faster than d4n's (20-80 %,
205 ps against 222 ps at ff). A capacitor that makes XR's rail as stiff as the ring's brings
rp back (R/f3) but also a shift of 0.164 % at ff that was not traced. The cell was returned to
the shared rails. A fix must keep XR's kicks off the ring's rails while XR's own rail stays as
stiff as the ring's during its edge.
