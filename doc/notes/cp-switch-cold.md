# cp: steering switches at ss, -40 °C, 1.71 V

**Seen.** The deadzone bench at the slow and cold crossing (`signoff sim signoff/gavotte.toml
deadzone --corner ss --at temp=-40`) on the extracted pump of commit 85968c8 gave gain_ratio 0.403
(dead_zone, at least 0.5), early_vs_zero -34.97 ps, gate_width +51.65 ps and early_flip 2.5 ps,
with -0.444 fC at zero offset (run base/dz_sscold). The transmission gates of that pump
(nfet_01v8 4/0.15 with pfet_01v8 8/0.15) are nearly off between 0.9 and 1.05 V there: in a
one-chain copy of the bench at zero offset, node A sat at 1.145 V with VCP at 0.85 V, 0.30 V of
drop at 29 µA (scratch run s/d0).

**Two causes.** The lost charge gain is mostly not the pump's. Runs s/d2 and s/d3 are the bench's
chain at -3, 0 and +3 ps with the pump's VCP switch currents split by side:

| scratch run, ss -40 °C | UP rise per 3 ps of REF lead | DN width per 3 ps | charge slope / Icp |
|---|---|---|---|
| s/d2, WIN 121 ps before FB (the bench's ss timing) | 1.74, 1.56 ps | -0.82, -0.69 ps | 0.52, 0.46 |
| s/d3, WIN 350 ps before FB | 3.09, 3.09 ps | -1.50, -1.32 ps | 0.92, 0.94 |

With the window opening 121 ps before FB, UP's rise follows REF at about 0.55 ps a ps. Opening it
earlier restores the slope, so the detector's flops are taken to be still recovering from the
reset that WIN releases when REF arrives (not probed inside the PFD), and
the reset, which follows UP's rise, comes earlier by about half as much. The pump alone at the
same crossing keeps its charge gain (pumpcharge bench, run base/pc_sscold: gain_ratio 0.944). The
PFD is outside this change, and its window timing at the crossing is open (see below).

The pump's own part at the crossing is the charge at zero offset and the switch drop. Each side
switches when its conducting device turns on, which is the pfet for A (above VCP) and the nfet
for B (below VCP). At -40 °C and 1.71 V the standard pfet turns on late in its gate's swing and
the nfet early, so A's charge depends on how fast the gates swing and on the temperature more than
B's does.

**Attempt (drawn, not kept).** Two changes, drawn in cells/cp.spice and layout/cp.py on commit
2d31f13 (10b40af added comments only) and taken out again after the loop at ff (below):

- The four switch pfets were pfet_01v8_lvt 4/0.35 (L 0.35 is that device's shortest bin). The
  layout drew an LVTN box 0.2 µm past each of the two pfet islands; DRC and LVS were clean
  (`signoff run signoff/pump.toml --only drc,lvs`). With these pfets node A sat
  0.14 V above VCP = 0.85 V at the crossing (scratch run s/g4, against 0.30 V before). At 4 µm
  the pfet carried about as much at 1.2 V and -40 °C as the old 8/0.15 (largest ICP-code mismatch
  at 1.2 V 0.89 % at the crossing, run fin/pump_sc), but less when hot (below).
- Every stage of cp_gate was about four times wider (H 0.84/4.0, A 1.68/4.0, B 3.2/8.0, C 4.0/8.8).
  Sharp gate edges leave little time between the point where a gate crosses half-supply and the
  point where its device turns on, so the gate widths came within ±10 ps at every condition but ss.

**Figures of the attempt.** `signoff sim signoff/gavotte.toml BENCH` on the drawn and extracted
pump of commit 2d31f13 (runs fin/dz_*, fin/pump_*, fin/pt_*; "-40 °C" is `--corner ss --at
temp=-40`, "105 °C" is `--corner ff --at temp=105 --at vdd=1.71`). The last column is the extracted pump before the
change (run AA for tt, ss and ff; run base/dz_sscold at -40 °C).

| deadzone bench | tt | ss | ff | ss -40 °C | ff 105 °C 1.71 V | before, tt / ss / ff / -40 °C |
|---|---|---|---|---|---|---|
| gain_ratio (at least 0.5) | 0.790 | 0.506 | 0.785 | 0.332 | 0.688 | 0.868 / 0.602 / 0.819 / 0.403 |
| charge at zero offset (fC) | -0.022 | +0.159 | -0.022 | +0.491 | +0.244 | -0.444 at -40 °C |
| early_flip (ps) | 0.5 | 0.5 | 0.5 | 2.5 | 0.5 | 2.5 at -40 °C |
| early_vs_zero (±4 ps) | -0.37 | +9.03 | -0.34 | +39.11 | +11.24 | -2.35 / -0.42 / -8.03 / -34.97 |
| gate_width (±10 ps) | -5.16 | -10.19 | +1.33 | -3.51 | -3.38 | +10.71 / -23.40 / +29.31 / +51.65 |
| make_before_break (at least 10 ps) | 53.8 | 74.9 | 38.5 | 62.3 | 51.3 | 88.9 at -40 °C |

| pump and pumptran benches | tt | ss | ff | ss -40 °C | ff 105 °C 1.71 V |
|---|---|---|---|---|---|
| Iup / Idn at 0.85 V, code 3 (µA) | 29.32 / 29.34 | 30.51 / 30.52 | 27.90 / 27.92 | 28.94 / 28.99 | 29.57 / 29.58 |
| mismatch, nominal, 0.5-1.2 V (%) | -0.13 .. +0.06 | -0.13 .. +0.17 | -0.18 .. +0.06 | -0.31 .. -0.01 | -0.12 .. +0.11 |
| mismatch, 40 samples, mean ± 3σ (%) | -2.77 .. +2.73 | -2.36 .. +2.45 | -3.33 .. +3.26 | -3.38 .. +3.11 | -2.38 .. +2.41 |
| largest ICP-code mismatch at 1.2 V (%) | 0.41 | 3.00 | 0.33 | 0.89 | 1.65 |
| leakage into VCP, both off, 0.85 V (pA) | +0.3 | -24.8 | +0.6 | 0.0 | -24.8 |
| buffer settling, VBUF - VCP (±1 mV) | -1.19 | -2.01 | -0.34 | -2.40 | +1.69 |
| HOLD, VCP - VHOLD (±10 mV) | -0.06 | -0.07 | -0.06 | -0.06 | -0.09 |

The switches conducted through the whole range at every condition, and the gate width was within
±10 ps at tt, ff and both crossings and 0.19 ps outside at ss. The charge at zero offset was within
0.03 fC of zero at tt and ff, so early_vs_zero was met there. At 1.71 V the UP side kept more
charge: +0.16 fC at ss (early_vs_zero +9.0 ps, met before the change) and +0.49 fC at the cold
crossing, where the trim's lower end (-4.00 % of Icp, run fin/pump_sc, over the 647 ps overlap:
0.75 fC) still covers it but leaves little for the pump's mismatch. The narrower pfet cost
headroom at the top of the ICP range when hot: the largest ICP-code mismatch at 1.2 V at ss rose
from 0.94 % to 3.00 % (run base/pump_ss against fin/pump_ss; the base/* runs other than
base/dz_sscold and base/pc_sscold went through a scratch copy of signoff/gavotte.toml that points
at the cells and layout of commit 85968c8). The leakage into VCP at ss rose from -0.1 pA to
-25 pA, the nfets' junction leakage, which the narrower pfets' junctions no longer cancel; the
HOLD row was unchanged. In the pumptran bench's locked state (UP and DN pulsing together, 200 ps)
VCP moved +0.54 / +2.13 / +0.84 mV a period at tt / ss / ff into 1 pF, against -0.73 / -1.32 /
-0.31 mV before (runs fin/pt_*, base/pt_*).

**The loop at ff (run fin/loop_ff, `signoff sim signoff/gavotte.toml loop --corner ff` on commit
10b40af): no lock.** The settling run ends with 95.2 ps of phase error, and the transistor run
with 36.4 ps, the UP pulse 38.3 ps wider than DN (386.5 against 348.2 ps), DJ 37.2 ps
against 20, loop gain 27.3 % below the model's and the trim flip not
found (codes -3 to -1, EARLY 1 at each). The trim deck's charge at code 0 is +0.044 fC, so the
single-comparison decks do not show what the loop sees. Attempt 3 of
doc/notes/cp-layout-gate-balance.md, also with low-threshold pfets, showed the same offset at ff
(28.2 ps of phase error, DJ 29.8 ps). lock_corners and dj_injected are met at ff on the pump
before the change (DJ 7.97 ps, run T), so
the attempt is not taken: cells/cp.spice and layout/cp.py are back at commit 85968c8. The loop was
not run at tt or ss, and the cause of the loop's offset was not traced in this session; the next
thing to read is the pump's charge per period in the loop's own settling deck against the
pumptran figures above.

**The same pfets with the former driver (runs l4/*, scratch, not in the cells).** Drawn in a
scratch copy of layout/cp.py (the attempt's LVTN islands with cp_gate's sizes of commit 85968c8)
and run through a scratch copy of signoff/gavotte.toml that points at it. The loop at ff locks:
DJ 5.24 ps, phase error 3.5 ps, UP 361.6 against DN 359.0 ps, loop gain 17.6 % below the model's,
22 trim codes left below the settled code and 9 above (run l4/loop_ff; the trim flip is still not
found, as before). The deadzone bench:

| run l4/dz_* | tt | ss | ff | ss -40 °C | ff 105 °C 1.71 V |
|---|---|---|---|---|---|
| gain_ratio (at least 0.5) | 0.821 | 0.583 | 0.796 | 0.387 | 0.784 |
| charge at zero offset (fC) | -0.017 | +0.053 | -0.024 | -0.396 | +0.196 |
| early_vs_zero (±4 ps) | -0.16 | +3.21 | -0.46 | -32.24 | +8.72 |
| gate_width (±10 ps) | +16.46 | -8.98 | +31.66 | +43.69 | +23.91 |
| make_before_break (at least 10 ps) | 70.5 | 110.8 | 42.8 | 88.6 | 60.9 |

So the loop's loss of lock came with the 4x driver, not with the low-threshold pfets. This
variant meets early_vs_zero at tt, ss and ff and leaves three codes more above the trim at ff than
the cells have, while gate_width stays outside at tt and ff as before. It is the next candidate;
its pump and pumptran benches, DRC and LVS, the crossings and the loop at tt and ss were not run
in this session. At the cold crossing it leaves -0.40 fC at zero offset (against -0.44 fC
before), so the driver's slow edges there still cost the UP side charge.

**Tried, not kept.** One-chain scratch runs of the bench at zero offset, the extraction of commit
85968c8 with the switch and driver devices resized in the netlist (about 30 s a run). "1x" is the
driver of that commit; "bal" the balanced driver of doc/notes/cp-layout-gate-balance.md (A
0.42/1.0, B 0.8/2.0, C 1.0/2.2, H unchanged); "2x", "3x", "4x" are that balanced driver scaled,
with H at 0.84/4.0 from 3x on. Charge at zero offset in fC.

| scratch run | switch pfets | nfets | driver | tt | ss | ff | ss -40 °C | ff 105 °C 1.71 V |
|---|---|---|---|---|---|---|---|---|
| s/b0 | standard 8/0.15 | 4/0.15 | 1x | -0.074 | -0.018 | -0.202 | -0.444 | +0.050 |
| s/l8 | LVT 8/0.35 | 4/0.15 | 1x | +0.416 | +0.497 | +0.473 | -0.216 | +1.142 |
| s/l5 | LVT 5/0.35 | 4/0.15 | 1x | +0.112 | +0.174 | +0.137 | -0.307 | +0.428 |
| s/l5b | LVT 5/0.35 | 4/0.15 | bal | +0.045 | +0.057 | +0.057 | -0.681 | +0.672 |
| s/s2 | standard 8/0.15 | 4/0.15 | 2x, H 1x | +0.051 | +0.292 | -0.244 | +1.372 | +0.203 |
| s/s3 | standard 8/0.15 | 4/0.15 | 3x | -0.260 | +0.095 | -0.251 | +1.091 | +0.161 |
| s/s3l5 | LVT 5/0.35 | 4/0.15 | 3x | -0.006 | +0.204 | +0.090 | +0.299 | +0.650 |
| s/s3l4 | LVT 4/0.35 | 4/0.15 | 3x | -0.129 | +0.095 | -0.036 | +0.358 | +0.376 |
| s/s3l3 | LVT 3/0.35 | 4/0.15 | 3x | -0.245 | +0.015 | -0.153 | +0.440 | +0.113 |
| s/s3u4 | LVT 4/0.35 on UP, standard on DN | 4/0.15 | 3x | -0.209 | +0.073 | -0.148 | +0.456 | +0.272 |
| s/s4l4 | LVT 4/0.35 | 4/0.15 | 4x | +0.145 | +0.216 | +0.255 | +0.400 | +0.406 |
| s/s4n3 | LVT 4/0.35 | 3/0.15 | 4x | +0.176 | +0.222 | +0.136 | +0.213 | +0.524 |
| s/s4n6 | LVT 4/0.35 | 6/0.15 | 4x | +0.163 | +0.143 | +0.453 | +0.599 | +0.153 |
| s/s4l3 | LVT 3/0.35 | 4/0.15 | 4x | +0.048 | +0.162 | +0.163 | +0.467 | +0.172 |
| s/h1 | LVT 4/0.35 | 4/0.15 | 4x, H 1.26/4.0 | -0.707 | -0.335 | -1.450 | -1.223 | +0.421 |

With standard pfets, or with the 1x or balanced driver, the charge moves by 0.4 to 1.1 fC between
-40 and 105 °C at one process and supply. With the 4x driver its spread over the five conditions
falls to 0.26 fC. A less skewed input inverter H (s/h1 and s/h2, H 1.26/4.0 and 1.68/4.0) cuts
the make-before-break overlap at the pulse's end to 10-15 ps and moves the charge by up to 1.7 fC,
so H keeps its ratio of about five.

Drawn and extracted, the 3x driver (runs f1/dz_*) gave -0.304 / -0.023 / -0.269 fC at tt / ss /
ff, +0.258 fC at the cold crossing and +0.225 fC at the hot one, so deadzone_early_vs_zero
-11.4 ps at tt and -11.2 ps at ff, and dead_zone 0.466 at ss: not kept. The 4x driver moves tt
and ff by about +0.28 fC and ss by +0.18 fC, which gave the figures of the attempt above.

On the extraction of the attempt's layout (scratch runs s/c0, s/cd6, s/cd8, s/e5, s/e5d3, s/e4d3),
neither the width of the DN side's pfets (3 to 8 µm, +0.05 to +0.06 fC a µm at tt, ss and ff) nor
a 5x driver (+0.20 / +0.19 / +0.18 fC, gate width -10.7 ps at ss) separates ss from tt and ff.
A driver skew that shortens the pfets' conduction lowers the UP charge at ss but pushes its gate
width further past -10 ps.

**Open.**

- dead_zone at the cold crossing (0.403 before, 0.332 with the attempt) is set by the PFD's window
  timing: its flops recover from WIN's reset release while REF arrives (runs s/d2 and s/d3
  above). With the attempt the pump turned 0.70 of each ps of pulse-width change into charge on
  the UP side and 0.89 on the DN side there (scratch run s/g4), against 0.87 and 1.05 before
  (s/d0); the drop is not traced. Moving WIN earlier at the crossing is a change to the PFD and
  the counter's window, not made here.
- The switch pair of the cells (nfet 4/0.15, pfet 8/0.15) still has its dead band at the cold
  crossing. Low-threshold pfets remove it; with the former driver they keep the loop locked at ff
  (runs l4/*), which is the candidate to finish.
- With the attempt, early_vs_zero at ss (+9.0 ps) and gate_width at ss (-10.19 ps) were missed:
  the charge at 1.71 V and the gate width at ss ask for opposite skews of the driver.
