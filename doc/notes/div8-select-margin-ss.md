# div8: select margin under 100 ps at ss, and one extra edge at every corner

**Seen.** Run div, ss, with the first WIN cut and the delay line as it then stood in the working
tree gave select_margin 89.2 ps, against 117.0 ps at commit 9a31b6c. With the present cells it
gives 98.2 ps. The band map put both the 800 and the 880 MHz targets on band 0, with a of
124-136 ps at ss, against 187 ps before. extra_edges was 1 at tt and ss, and it is 1 at ff as
well (run div, ff, cells before the WIN change of doc/notes/div8-late-ref-window.md).

**Cause of the smaller a.** The opening itself did not move. At ss the window opens a fixed
time F before FB's natural edge, with a = T/2 - F, and F stayed near 468 ps. What moved is the
ring period of band 0 at 0.85 V, on which the 800 MHz run sits at ss. Band 0 has run faster there
since the delay line changed after commit 9a31b6c.

| run | band 0 at 0.85 V | a | select_margin |
|---|---|---|---|
| run div, ss, first WIN cut, delay line of that time | 842.5 MHz | 124 ps | 89.2 ps |
| run div, ss, second WIN cut, delay line of that time | 827.5 MHz | 135.8 ps | 101.2 ps |
| run div, ss, present cells | 827.6 MHz | 135.7 ps | 98.2 ps |
| run div, ss, present cells, map lengthened (doc/notes/div8-ckd-ratio-ss.md) | 827.2 MHz | 135.6 ps | 96.7 ps |

**The band map reads correctly.** An earlier scratch deck found band 0 at 796.4 MHz with VC
held at 0.85 V, which suggested that the bench's map read band 0 before the bias had settled.
That deck was run without the sign-off's `.spiceinit` (`ngbehavior=hsa`), and in that mode the
ring runs about 4 % slower at ss. With the same `.spiceinit`, scratch decks of the map run give
the following.

| scratch deck, ss, present cells | band 0 at 0.85 V |
|---|---|
| map run, read over the bench's window (39.5-44.5 ns, VC stepped at 32 ns) | 827.6 MHz |
| map run, 16-26 ns after the step | 824.8-825.2 MHz |
| VC held at 0.85 V from the supply ramp, 20-60 ns | 824.8-825.2 MHz |

The map reads 0.3 % fast, which is less than 2 ps of a. Besides, the injected runs hold VC from
the ramp and calibrate REF to the ring's own FB edge, so a does not depend on the map's reading.
A scratch deck of the 800 MHz injected run with the bench's period (1208.3 ps, calibration
offset -29.5 ps) gives a of 134.9-135.7 ps, as the bench does.

**Which margin is smallest.** In that scratch run the eight margins of each window read, in ps:

| margin | windows 1-3 |
|---|---|
| SELB's fall to the earlier rise of REF and FB | 98, 101, 101 |
| SELB's rise to the earlier fall | 112 |
| SEL's fall to the earlier fall | 113-114 |
| SEL's rise to the earlier rise (a) | 132-136 |
| the four margins to the window starts | 479-515 |

SELB falls 34-37 ps after SEL rises, because SEL rises two gates after PH4 (PG, SEL) and SELB
three (WB, WO, SELB). SELB's fall is therefore what sets the row at ss.

**Fix.** None is in place. Two sizings of the WO and SELB inverters were tried in scratch
runs of the 800 MHz injected run at ss, and neither helps.

| change | run | SELB fall margin | SELB rise margin |
|---|---|---|---|
| none (present cells) | with the `.spiceinit`, 827.6 MHz | 98-101 ps | 111-112 ps |
| SELB pull-down 6 -> 10 um, WO pull-down 3 -> 4 um | with the `.spiceinit`, 827.6 MHz | 96-98 ps | 111-112 ps |
| WO pull-up 6 -> 10 um as well | without it, 796 MHz | 124-136 ps | 105-106 ps |

In the second row WO's 6 um pull-up drives a heavier gate and loses what SELB gains. In the
third the SELB-rise margin becomes the smallest, because WB's weak pull-up stack then drives a
heavier WO gate (an earlier scratch run of the cells before
the WIN cut, also without the `.spiceinit`, read 126 and 130-131 ps). A real gain needs a
stronger WB-to-WO stage that does not load WB, or an earlier start for SELB's fall. The
second is the third attempt, recorded in the design note "div8: SELB from PH0 in two gates
(third select-margin attempt)".
A faster SEL would raise a at every corner and push a/T further over 0.25 at tt and ff, and a
slower band 0 at 0.85 V would cost range_high at ss. All figures in this note are from the
schematic.

**Extra edge.** Not traced. The bench counts it in the scenario run, which was not repeated in a
scratch deck. Two cases are suspects. With REF early by a - 30 ps, REF reaches the REF leg about
30 ps after SEL's rise, and at ss SELB falls about 35 ps after SEL, so both legs drive for a
moment (the hazard in doc/notes/dline-mux-clocked-legs.md). In the slip case REFO lags REF by
its tap (about 217 ps at ss), so REF early by a + 250 ps reaches the SEL gate only about 30 ps
before PG falls.
