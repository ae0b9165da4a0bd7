# bias: hold levels that fall at ff, so that 80 MHz is contained in band 15

**Seen.** The model bench at ff found band 15 counting 68 to 96 CKD edges over 64 reference
periods between the bias's hold levels 0.680 and 1.105 V, so 80 MHz (64 edges) lay in no band
and the model stopped with no value for its rows at ff (run M, ff). The ff loop at 80 MHz was
not contained either (run L80, ff). This is the third attempt on second review case R2-2. The
two earlier ones changed the delay line (design notes "dline: at ff no band's hold range
reaches down to 640 MHz; at ss the search lands short" and "dline: less fixed current so the
slowest band reaches 640 MHz at ff") and brought band 15 to 638 MHz at 0.65 V at ff on the ring
bench. The bias itself gave 0.680 V at ff, where the model's ring deck ran band 15 at 677 MHz.

**Cause.** The ladder was a resistor string from VDD, so every level followed the supply: +5 %
at ff (1.89 V) and -5 % at ss (1.71 V). That is the opposite of what the ring needs, because the
ring is fastest at ff and needs the lowest low level there. The ring bench held VC at a fixed
0.65 V, so its ring_hold_cover read 1 at ff while the band search worked at 0.680 V.

**Analysis.** The constant-gm current holds within 1.5 % over the three corners (IREF 20.2,
20.2 and 20.5 uA at tt, ss and ff), so a level made from that current and res_high_po follows
the resistor alone. A bare res_high_po reads +15 % at ss (res high, 105 C) and -14 % at ff (res
low, -40 C) against tt. The direction suits the ring, but the size is about twice what the
bias rows allow (the high level must stay within 0.98-1.12 V). The kit's other resistors move
the same way (res_xhigh_po +15/-15 %, res_generic_nd +11/-9 %). A MOS diode at the
constant-gm current holds within 0.5 % (VBR: 0.785, 0.784 and 0.788 V), which gives no drop at
ff. Four ladders were compared in scratch decks (bias block alone, operating point at each
corner, schematic):

| ladder | tt (V) | ss (V) | ff (V) |
|---|---|---|---|
| string from VDD (previous cell) | 0.648 / 0.850 / 1.052 | 0.615 / 0.807 / 0.999 | 0.680 / 0.893 / 1.105 |
| 5 uA core copy into the string, no VDD | 0.715 / 0.938 / 1.161 | 0.799 / 1.048 / 1.298 | 0.633 / 0.831 / 1.029 |
| string from VDD, 5 uA copy into the top tap | 0.650 / 0.854 / 1.058 | 0.688 / 0.904 / 1.120 | 0.615 / 0.809 / 1.003 |
| string from VDD, 5 uA copy into the low tap (kept) | 0.650 / 0.849 / 1.049 | 0.694 / 0.870 / 1.046 | 0.612 / 0.833 / 1.055 |

A current copy alone leaves ss outside the rows. With the copy at the top tap every level
takes the same 62 % share from the current, so the high level reaches 1.120 V at ss. With the
copy at the low tap that tap takes about 65 % of its level from the current and the high tap
only about 25 %, so the low level falls 6 % at ff and rises 7 % at ss while the high level stays
near 1.05 V at every corner.

**Fix.** The string from VDD is kept behind its top switch (MLT), and a 5 uA PMOS copy of the
core current (MPL, half of MP1) feeds the 0.65 V tap. The string is longer (RL4 389 um, RL3 and
RL2 103 um, RL1 85 um of res_high_po 0.35 um wide, about 770 kohm in all), so its own current
at 1.8 V is about 1.7 uA. The ring bench now holds VC at the bias's own levels for the corner,
read from three copies of the bias block in the deck, and prints them (hold_low_v, hold_mid_v,
hold_high_v). Its per-band figures at the hold levels are named f_bN_vlow_mhz, f_bN_vmid_mhz and
f_bN_vhigh_mhz, and its Kv and kappa figures use the real spacing of the points.

| figure | before | after | run |
|---|---|---|---|
| bias_vhold_low, tt / ss / ff | 0.648 / 0.615 / 0.680 V | 0.650 / 0.694 / 0.611 V | bias_tt1, bias_ss1, bias_ff1 |
| bias_vhold_mid, tt / ss / ff | 0.850 / 0.807 / 0.893 V | 0.849 / 0.870 / 0.833 V | same |
| bias_vhold_high, tt / ss / ff | 1.052 / 0.999 / 1.105 V | 1.049 / 1.046 / 1.055 V | same |
| bias_power, tt / ss / ff | 159 / 149 / 171 uW | 163 / 154 / 175 uW | same |
| ring bench, ff, band 15 at the low level | 638 MHz (0.65 V) | 598 MHz (0.611 V) | ring_ff1, ff |
| ring_hold_cover, ff | 1 (at 0.65-1.05 V) | 1 (at 0.611-1.055 V) | ring_ff1, ff |
| ring_hold_overlap, ff | 86.3 % | 88.7 % | ring_ff1, ff |
| ring_hold_cover, ss | 1 (at 0.65-1.05 V) | 1 (at 0.694-1.046 V) | ring_ss1, ss |
| ring_hold_overlap, ss | 39.8 % | 26.9 % | ring_ss1, ss |
| hold_search_pct, ss (no row) | 0.36 % | -1.10 % | ring_ss1, ss |
| model's ring deck, ff, band 15 at VL / VM / VH | 677 / 852 / 953 MHz | 607 / 811 / 935 MHz | model_ff1, ff |
| model, ff, 80 MHz | in no band (band 15 counts 68 to 96) | band 15, VC 0.648 V | model_ff2, ff |
| bandwidth_min / bandwidth_max, ff | no value | 4.74 / 6.36 MHz | model_ff2, ff |
| peaking / lock_time, ff | no value | 0 dB / 0.40 us | model_ff2, ff |
| model, ss, bands searched and kept | bands 0-4 | bands 0-4, every reference contained | model_ss1, ss |

Run model_ff1 stopped after the ring deck, in the window deck, where WIN stayed low: the
select counter in the working tree was being changed at the time, and the same deck with the
committed counter opens the window every period. Run model_ff2 is therefore the model bench
in a copy of the tree with the committed select counter and everything else as in the tree.
Every reference from 80 to 100 MHz is then contained in band 15 at ff, and the model prints
its rows there, except random_jitter, for which the model bench prints no estimate yet.

At ss the higher low level narrows the hold ranges, and the search's landing figure on the
ring bench turns negative (hold_search_pct -1.10 %). The model bench at ss still contains every
reference from 80 to 100 MHz in the band its search keeps (bands 4, 3, 2, 1 and 0 at 80, 85,
90, 95 and 100 MHz, run model_ss1, ss, in the same copy of the tree). Its bandwidth at ss
(2.79-3.30 MHz) cannot be compared with run M, because the pump changed in the same tree.

bias_start_pvt and bias_iref are unchanged (started = 1 at every corner with the temperature
and supply extremes, IREF 20.2 / 20.2 / 20.5 uA). The "before" ring and model figures are from
runs A and M at ff. All figures are from the schematic.

**Still open.**

- A 5 % supply step moves the low level by about 2.5 % and the high level by about 4 % (tt,
  1.71 and 1.89 V: 0.634 / 1.007 V and 0.666 / 1.090 V), against 5 % for the previous string.
  The ladder does not ignore the supply, because a level from the current alone would break the
  ss and ff rows.
- Over temperature at one corner the levels follow the constant-gm current (IREF 13.3 uA at ss,
  -40 C to 31.4 uA at ff, 105 C). The low level then spans 0.528 V (ss, -40 C, 1.71 V) to
  0.824 V (ff, 105 C, 1.89 V) and leaves 0.58-0.72 V at those points, which the rows do not
  check. The ring's fixed current (XMF, a copy of VBR) follows the same current in the same
  direction, but containment at these points has not been simulated.
- ring_tap_diff at ff grows from -0.80 to -0.99 ps at the lower low level (limit +/-0.75 ps,
  run ring_ff1, ff). At ss ring_tap_diff (2.26 ps) and ring_ref_shift (0.120 %, was 0.135 %)
  stay missed (run ring_ss1, ss). All three were missed before this change.
- The ring and model benches at tt were not run again. The tt levels moved by 2 mV at most.
