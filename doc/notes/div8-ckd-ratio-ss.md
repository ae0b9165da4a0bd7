# div8: CKD ratio read 0 at ss because the map run was too short

**Seen.** Run div, ss, with the present cells read ckd_ratio 0, and divider_count 0 with it,
because the bench takes the map run's CKD count as the first ratio. In that run (INJ low,
band 0, VC 1.05 V) fewer than two CKD periods were seen. The injected runs at the same corner
counted 8 cycles a window, and the ALIGN runs counted 8 ring cycles to the next window.

**Cause.** The counter and the ring are both fine. The bench counts only the CKD periods that
start after 6 ns and end before VC steps down at 32 ns, and at ss only one period fits. A
scratch deck of the map run's first 60 ns at ss, with the sign-off's `.spiceinit` and band 0
held past the step, shows the following.

| quantity | scratch map deck, ss |
|---|---|
| first PH0 rises | 3.1, 7.8 and 9.3 ns, then every 1.16 ns |
| CKD rises | 1.1 (power-up state), 13.55, 22.89, 32.19, 41.70 ns |
| ring rate at 1.05 V, 20-32 ns | 860 MHz (824.8 MHz at 0.85 V once settled) |
| clock-to-Q after PH1 (Q0 / Q1 / Q2 / Q3) | 276-297 / 288-306 / 315-345 / 395-434 ps |
| state sequence | 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001, repeating |

The ring only starts about 9 ns after the supply ramp, so the first CKD edge that it makes
comes at 13.55 ns, and the third one comes 0.19 ns after 32 ns. Each of the three whole
periods held 8 ring cycles, and the slowest clock-to-Q (Q3, 434 ps) is well inside the
1.16 ns ring period. The rows probably met at the last landing because band 0 then ran faster
at 1.05 V (892 MHz in the scratch run quoted in cells/div8.spice), which brought the third
edge before 32 ns.

The figures above are from the schematic. Note that a scratch deck run without the sign-off's
`.spiceinit` (which sets `ngbehavior=hsa`) puts the ring about 4 % slower at ss (829 MHz at
1.05 V, 796 MHz at 0.85 V) and does not match the bench.

**Fix.** The bench (benches/div.sp) now holds band 0 at 1.05 V for 48 ns instead of 32 ns. The
0.85 V and 0.65 V band segments move 16 ns later with it, and the map run ends at 210 ns. In the
scratch deck above, three whole CKD periods fall inside the new count at ss. The tt and ff rings
start sooner and run faster, so they should fit at least as many, but they were not run with
this bench. The count itself is unchanged, so the row is judged on more periods than before.

**Result.** Run div, ss, with the cells unchanged and the bench as above, reads ckd_ratio 8
and ratio 8. select_margin in the same run reads 96.7 ps (doc/notes/div8-select-margin-ss.md).
The figures are from the schematic. The bench was not run at tt or ff after this change.
