# Pump: the buffer rings on the drawn pump, and VBUF is off VCP 3 ns after a step

**Seen.** With the extracted pump in the pumptran bench, VBUF - VCP 3 ns after the lone UP pulse
was -3.45 / +2.65 / -6.94 mV at tt / ss / ff against ±1 mV (run F; 0.16 mV on the schematic). The
waveform at tt (scratch copy of the bench's deck, runs s11/buf) rings at about 250 MHz, falling to a
third each half period: 14.6, -5.1, 1.6, -0.5 mV at 232.5, 234.5, 236.5, 238.5 ns. AC from VCP to
VBUF on the extraction (scratch deck, runs s11/buf: pump idle, VCP at 0.85 V) peaks 4.1 dB at tt and 5.8 dB at
ff; on the schematic it does not peak (0.0003 dB).

**Cause.** The drawn wiring loads the buffer's inner nodes, which the schematic's compensation did
not allow for: N1/N2 52-54 fF, P1/P2 62-64 fF, O2 59 fF, O1 25 fF and VBUF 138 fF (sum of the
extraction's capacitors on each net). Taking each group's capacitors out of the extraction in turn
lowers the tt peaking from 4.1 dB to 1.6 (N1/N2), 2.8 (O1), 3.0 (VBUF), 3.6 (P1/P2) and 3.2 dB
(the switch nodes): no single node carries it, so the non-dominant poles as a set have moved down
to near the crossover.

**Attempt 1 (this note): retune Cc and Rz on the extraction.** Scratch sweeps (runs s11/buf) of the MIM's side
(11, 12, 13, 14 um) and of Rz's body (l 0.51, 0.8, 1, 1.2, 1.5, 2 um) in the extracted netlist,
judged by the bench's own figure at tt, ss and ff:

| Cc side, Rz l | tt | ss | ff (mV, VBUF - VCP at 234.05 ns) |
|---|---|---|---|
| 10, 0.51 (drawn before) | -3.45 | +2.65 | -6.94 |
| 11, 0.8 | -2.55 | -1.34 | -1.89 |
| 12, 0.8 | -1.20 | -2.39 | -0.08 |
| 12, 1.0 | -1.66 | -4.08 | +0.72 |
| 13, 0.8 | -0.73 | -3.40 | +0.54 |
| 14, 1.0 | -0.69 | -5.57 | +0.92 |

A larger Rz or Cc helps ff (less ringing) and slows ss, where VBUF then settles late; a smaller one
does the reverse. 12 um and l 0.8 leave the least worst case; its AC peaking is 0.66 dB at ff,
0.44 dB at ff and 1.2 V, none elsewhere, and its -3 dB runs from 94 MHz (ss, 0.5 V) to 458 MHz
(ff, 0.85 V). Drawn (layout/cp.py: MIM_SIDE, RZ_LENGTH) and extracted again, the bench's deck on
the new extraction gives -1.16 / -2.50 / +0.02 mV at tt / ss / ff (runs s11/buf; run R, CI on a
clean clone of commit fdb81f7, gives -1.16 mV at tt); DRC, LVS and extraction of signoff/pump.toml
pass. The row stays missed at tt and ss.

**Attempt 2: a stronger output stage, compensation retuned again.** In the extraction (runs
s11/buf), 1.5 times the first stage's widths (tails, pairs, folding) made it worse (-4.0 / -7.4 /
+2.8 mV): more gm1 against the same Cc pushes the crossover onto the parasitic poles. 1.5 times
the output stage's (XMNO and XMPO, 372 uA) gave -0.70 / -2.93 / +0.38 mV with Cc 12 and l 0.8,
and with Cc 11.5 um and Rz l 0.51 -0.33 / -0.62 / -0.71 mV. Drawn (XMNO 6 fingers of 18/0.5,
XMPO 62 of 6/1, MIM 11.75 um, l 0.51; DRC, LVS and extraction of signoff/pump.toml passed) and
extracted, the bench's deck gave -0.27 / -0.62 / -0.77 mV at tt / ss / ff, the row met at all
three corners, with AC peaking of 1.04 dB at ff. But the one-chain deadzone deck (runs s11/chain,
doc/notes/cp-layout-gate-balance.md) gave -0.154 / -0.066 / -0.257 fC at zero offset against
-0.075 / -0.018 / -0.203 fC with this note's first retune: about 3 ps more DN at each corner
(estimated from the bench's charge gain; the whole deadzone and loop benches were not run on it),
which would take deadzone_early_vs_zero past -4 ps at tt and the loop's trim at ff (flip at +14
of +15, run y/loop_ff) out of its range. Not kept: cells/cp.spice and layout/cp.py stay at
attempt 1. The stronger stage is the way to settle the buffer once the DN charge at zero offset has
room at ff.

**Attempt 3: the stronger output stage on the low-threshold switches (runs s12/buf, in scratch,
not in the cells).** Attempt 2's output stage and compensation (XMNO 6 fingers of 18/0.5, XMPO 62
of 6/1, MIM 11.75 um, Rz l 0.51) were drawn on attempt 3 of doc/notes/cp-layout-gate-balance.md
(LVT switches and the balanced driver). The stage moved the charge at zero offset 4 to 5.5 ps of
Icp towards DN, so the four LVT pfet switches were widened from 4.5 to 5.3 um (about 0.15 fC a
micron; widening one side only gave the same as widening both). DRC zero, LVS match, area
155.0 x 218.2 um (33 819 um²). On that extraction:

| figure | tt | ss | ff |
|---|---|---|---|
| pumptran buf_err (±1 mV) | -0.250 | -0.414 | -0.839 |
| deadzone gain_ratio (≥ 0.5) | 0.857 | 0.569 | 0.859 |
| deadzone early_vs_zero (±4 ps) | -0.09 | +3.88 | -3.82 |
| deadzone gate_width (±10 ps) | +2.49 | +3.80 | +2.77 |
| deadzone make_before_break (≥ 10 ps) | 58.4 | 85.9 | 41.2 |

Every row run is met, but ss and ff stay about 5 ps apart in early_vs_zero at any pfet width, so
each is within 0.2 ps of its limit (5.35 um gave +4.28 ps at ss). The pump bench, the loop and the
hold rows were not run on it, and the same switches without this stage raised the loop's DJ at ff
to 29.8 ps (doc/notes/cp-layout-gate-balance.md), so it is not taken.

**What is left.** At ss the error with attempt 1 is the tail of the load step (the buffer suddenly
sinks the DN current alone while UP goes to VCP: -36 mV during the pulse) ringing down at about
350 MHz, -2.6 mV at 234 ns and under 0.4 mV from 235.5 ns. Attempt 2 settles it; it waits for the
DN charge at zero offset to be taken out (doc/notes/cp-layout-gate-balance.md). The fold nodes'
wiring (local columns for N1, N2, P1, P2, O1 and O2, as for the switch nodes) is not tried yet.
