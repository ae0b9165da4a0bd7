# Pump: the buffer rings on the drawn pump, and VBUF is off VCP 3 ns after a step

**Seen.** With the extracted pump in the pumptran bench, VBUF - VCP 3 ns after the lone UP pulse
was -3.45 / +2.65 / -6.94 mV at tt / ss / ff against ±1 mV (run F; 0.16 mV on the schematic). The
waveform at tt (scratch copy of the bench, run s11/pt_tt's deck) rings at about 250 MHz, falling to a
third each half period: 14.6, -5.1, 1.6, -0.5 mV at 232.5, 234.5, 236.5, 238.5 ns. AC from VCP to
VBUF on the extraction (scratch deck, pump idle, VCP at 0.85 V) peaks 4.1 dB at tt and 5.8 dB at
ff; on the schematic it does not peak (0.0003 dB).

**Cause.** The drawn wiring loads the buffer's inner nodes, which the schematic's compensation did
not allow for: N1/N2 52-54 fF, P1/P2 62-64 fF, O2 59 fF, O1 25 fF and VBUF 138 fF (sum of the
extraction's capacitors on each net). Taking each group's capacitors out of the extraction in turn
lowers the tt peaking from 4.1 dB to 1.6 (N1/N2), 2.8 (O1), 3.0 (VBUF), 3.6 (P1/P2) and 3.2 dB
(the switch nodes): no single node carries it, so the non-dominant poles as a set have moved down
to near the crossover.

**Attempt 1 (this note): retune Cc and Rz on the extraction.** Scratch sweeps of the MIM's side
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
the new extraction gives -1.16 / -2.50 / +0.02 mV at tt / ss / ff (scratch runs of the pumptran
deck with the corner's models; DRC, LVS and extraction of signoff/pump.toml pass). The row stays
missed at tt and ss.

**What is left.** At ss the error is the tail of the load step (the buffer suddenly sinks the DN
current alone while UP goes to VCP: -36 mV during the pulse) ringing down at about 350 MHz, -2.6
mV at 234 ns and under 0.4 mV from 235.5 ns. Compensation alone trades ss against ff; the next
attempts are the fold nodes' wiring (local columns for N1, N2, P1, P2, O1 and O2, as for the switch
nodes) and more current in the first stage, which raises the crossover at ss.
