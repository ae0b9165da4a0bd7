# dline: the tap difference is set by the leg inputs' edges, not by the dummy

**Seen.** With the FBO dummy (doc/notes/dline-tap-dummy.md) the ring bench read `tap_diff_ps`
2.26 ps at ss and -0.80 ps at ff (0.49 ps at tt), against the row's ±0.75 ps. A scratch copy
of the bench's tap run splits each tap's delay at its inner node (tr, tf), at VC 0.65 V:

| corner, band | REFO (ps) | FBO (ps) | first inverter, rp / d4n (ps) | driver, REFO / FBO (ps) | 20-80 % edge, rp / d4n (ps) | scratch run |
|---|---|---|---|---|---|---|
| ss, 0 | 223.35 | 222.13 | 111.15 / 109.79 | 112.19 / 112.33 | 178.3 / 170.2 | R/s0 |
| ff, 15 | 142.28 | 143.14 | 59.90 / 60.32 | 82.38 / 82.82 | 224.6 / 222.0 | R/f0 |

**Cause.** The dummy is close. The drivers into REFO and FBO differ by 0.14 ps at ss and
0.44 ps at ff, and in the scratch runs with XR on other rails FBO's driver was 0.35 to
0.64 ps slower, so the dummy is slightly heavier than the counter's inputs at both corners. The larger and corner-dependent part is in the taps' first inverters, because
rp and d4n are different edges:
- rp is made by the replica stage XR from the splitter's sharp edges, while d4n comes from
  D3's starved edges.
- XR's own kick on the shared rails (doc/notes/dline-ref-shift-replica-kick.md) shapes rp,
  and rp's edge moved by up to 19 ps when XR's rails were changed.
- In free run rp drives the deselected leg and d4n the selected one. In lock the states are
  the other way round at the edges that the PFD compares (REF's leg is selected when REF's
  edge arrives, FB's leg is deselected at FB's natural edge), so this part of the free-run
  difference changes sign in lock.

A fixed load on FBO therefore matches at one corner only. Note also that the counter's slip
and4 has ALIGN's alb on its D input, which the bench releases 0.1 ns before the REFO edge it
times at ss (scratch R/alb, ss). The dummy's D input is tied high, as alb is in lock.

**Attempt.** To give rp the same kind of input edge as d4n, a second replica stage was placed
ahead of XR (both on the filtered rails of the REF-shift attempt). It made rp faster, not
slower, and the difference larger:

| XR's input | tap difference, ss | tap difference, ff | rp / d4n edge, ss (ps) | rp / d4n edge, ff (ps) | scratch runs |
|---|---|---|---|---|---|
| splitter, filtered rails | -0.74 ps | -3.65 ps | 173.1 / 170.0 | 205.3 / 221.7 | R/s2, R/f2 |
| second replica stage, filtered rails | -2.24 ps | -3.17 ps | 163.2 / 170.0 | 193.3 / 221.5 | R/s4, R/f4 |

All figures are from the schematic. Nothing was changed in the cell. The dummy should be
resized only after XR's rails are settled, because they move rp's edge by more than the
dummy's whole error.
