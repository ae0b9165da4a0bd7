# pfd: PFD and pump balance away from the arbiter's flip

**Seen.** Bench `deadzone` (schematic, TRIM 0) balanced its charge 18 ps (tt), 46 ps (ss) and
41 ps (ff) away from EARLY's flip, with both signs over the corners (third review, R3-2). After
the window stretch (note "pfd: the window ended the comparison") a scratch deck of one
comparison at zero offset (PFD into the pump into the filter, WIN 236 ps before and 364 ps after
the edges) gave a net charge of -1.07 fC at tt, +2.13 fC at ss and -2.10 fC at ff. With Icp at
63.8 uA that is -17, +33 and -33 ps. The gate pulses were equal within 1.3 ps (452, 338 and
366 ps at the 50 % crossings).

**Cause.** The pump, not the detector's timing. With the switch currents split in the scratch
deck (a 0 V source in series with each VCP-side switch), the charge each side delivers, divided
by its current, gives its effective width. Compared with the gate pulse the UP side was short by
28 ps (tt), long by 15 ps (ss) and short by 36 ps (ff), the DN side short by 12, 20 and 1 ps.

The same pump driven by mirror-image pairs gives almost no offset. Symmetric source ramps
(60-200 ps edges, 300-1500 ps pulses) left -2.1 to -3.4 ps at tt. When the PFD's own UP, UPB,
DN and DNB waveforms were replayed as sources, the -1.08 fC came back. Replacing UP with
VDD - UPB (and DN with VDD - DNB) gave -0.44 fC, and replacing UPB with VDD - UP gave -0.09 fC
(scratch replay runs, tt). The offset therefore comes from the shape of the pairs. UP leaves the
transmission-gate branch with a slow start and a long tail, while UPB leaves the inverter with
a sharp edge. At node A (about VCP + 0.11 V) the switches conduct mostly through their PMOS,
and at node B (about VCP - 0.06 V) mostly through their NMOS. Each side therefore follows a
different signal of its pair. Both switches of a side are off for part of each edge, and those
gaps differ between the two sides and between the rising and falling edges. During a gap, A rose
by up to 0.2 V (1.15 V at ss) and B fell to 0.53 V, so the current sources leave their flat
region and the charge is lost rather than stored. The gaps follow device thresholds, so the sign
changes with corner. At ss, UP and DN reach only about 1.55 V of 1.71 V before they fall.

**Tried, not adopted** (scratch single-comparison runs at zero offset, net charge tt / ss / ff):

| change | tt | ss | ff |
|---|---|---|---|
| as built (after the window stretch) | -1.07 fC | +2.13 fC | -2.10 fC |
| transmission gates doubled (N 2 / P 4) | -1.06 | +2.73 | -2.23 |
| cross-coupled inverters N 1 / P 2 on each pair, gates doubled | +0.14 | +5.70 | no pulse |
| transmission gate after the inverter too, cross-coupled N 0.42 / P 0.84 | -0.57 | +3.70 | -1.69 |
| extra 10 or 20 fF on node B | -0.86, -0.71 | | |

**Open.** The fix must give each complementary pair mirror-image edges at the pump's switch
gates at every corner. One option is matched stages on both branches with the same output
impedance, aligned without a latch. The other is a switch drive that leaves no gap. Until that
is in, the trim cannot cover the offset. The pulses now end by the detector's own reset, so the
overlap is 468 ps at tt, 642 ps at ss and 367 ps at ff (scratch runs). An LSB of at most
1.5 ps then needs 0.23 % of Icp, and the 5-bit DAC spans +-24 ps. The 3-sigma mismatch at ss is
2.2 % x 642 ps = 14 ps, and with 30 % margin the residual may be at most 24 / 1.3 - 14 = 4 ps.
The own row deadzone_early_vs_zero holds it there. The trim DAC (LSB 0.61 % of Icp, so 2.9 ps
of offset at tt and 3.9 ps at ss) is left as it is until the offset is removed, because
shrinking the LSB now would shrink the range the loop needs.

**Fix.** The pump now drives each switch gate through its own make-before-break driver, and the
PFD's pairs only time those drivers (note "cp: both switches of a side off through each edge").
Run deadzone, tt, with the cells as left by that change (and the pump's new ICP DAC, so Icp at
code 3 is 29.3 uA), gave early_vs_zero_ps = 1.31 (zero_ps -0.81, early_flip_ps 0.5,
gain_ratio 0.76, overlap_ps 472). Runs deadzone, ss and ff, on the same cells gave +5.43 ps and
-10.32 ps, so the row is still missed there. The figures and what is left open are in that note.
