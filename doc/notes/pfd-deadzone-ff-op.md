# pfd: dead-zone bench at ff has no operating point

**Seen.** Bench `deadzone` at ff (schematic, 1.89 V, -40 C): the DC operating point failed
(dynamic gmin, true gmin and source stepping all failed), ngspice fell back to its transient
operating point, and the run (18 minutes, against 4 at tt) gave nonsense: pump outputs at
2.15 V where .ic asked 0.85 V, charges of -89 to +124 fC per comparison, gain_ratio = -3330, so
row dead_zone missed. The same deck with the PFD as it stood before the slip change (REF dummy
AND, no DONE) failed the same way (gain_ratio = -1945, scratch run, ff): the failure is the
bench's, not the change's. EARLY was right in both (early_sign_ok = 1, flip at +-0.5 ps). At tt
and ss the operating point converges (dynamic gmin) and the row is met (0.831, 0.816).

**Cause.** Each filter node (VCP, VC) has no DC path but the pump's two off switches and MIM
caps; at ff, -40 C their leakage is tiny, and with eleven such pairs the operating point does not
converge. More gmin and source steps (itl1 1000, 50 steps each) did not help (scratch, ff).

**Fix.** `.options rshunt=1e12` in the bench: every node gets 1e12 ohm to ground, which leaks
0.85 pA at the filter, 1.4e-21 C over the 1.7 ns integral, against Icp x 1 ps = 64e-18 C. The
scratch operating point at ff then converged by dynamic gmin with VCP at 0.85 V. Bench
`deadzone`: gain_ratio = 0.832 (tt, 0.831 without the shunt), 0.815 (ss), 0.773 (ff), EARLY
flip at +0.5 ps with the right sign at all three.
