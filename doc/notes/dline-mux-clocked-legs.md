# dline: multiplexer rebuilt as clocked-inverter legs

**Seen.** With the static OAI22/AOI22 multiplexer the free-running ring ran 2.9 % faster with
REF low than with REF high (doc/notes/dline-mux-ref-level.md), and in lock the cycles after
injection ran 1265-1274 ps against about 1248 ps for the rest (run loop, tt, commit 9a31b6c).

**Cause.** In the OAI22 pull-down and the AOI22 pull-up the idle leg's data device sits in
parallel with the active leg's select device, so the idle REF leg adds drive to one edge
whenever its data input is in the conducting state.

**Fix.** Each output (m and mn) is now driven by two identical clocked inverters, one a leg.
The data devices sit at the rails and the select devices next to the output, so an idle leg
only moves its own inner nodes. A weak keeper (two series devices at L = 1 um on each output,
on only while both selects are low) keeps the stalled state m low and mn high that the
counter expects. The select inverters were doubled to W 2/1 um because each now drives two
6 um select gates. Both legs see the same loads (one tap and one dummy tap a side, the replica
stage on the REF leg).

**Result.** The ring bench now times the REF level shift in three runs at the band nearest
800 MHz (REF low, high, low, so the start-up drift cancels) and prints it as
`ref_shift_pct_max`.

| corner | run | ref_shift_pct_max | limit |
|---|---|---|---|
| tt | run ring, tt | 0.130 % (0.65 V), 0.072 % (0.85 V), 0.044 % (1.05 V) | 0.08 % |
| ss | run ring, ss | 0.135 % (0.65 V), 0.086 % (0.85 V), 0.064 % (1.05 V) | 0.08 % |

All figures are from the schematic. The shift is 20 to 40 times smaller than with the
OAI22/AOI22 multiplexer, but at 0.65 V at tt and ss it is still above the row's limit. Note that the sign is
the same at every level (the REF-high period is the shorter), so a level effect remains. It
has not been traced. The candidates are the replica stage switching on the shared head and
foot rails (vbp, vbn) at each REF edge, and coupling through the idle leg's select devices.

**Hazard.** For about one gate at the window's opening SEL has risen and SELB has not yet
fallen, so both legs drive. With both leg inputs low there, as the counter's timing makes
them, nothing happens. If REF rose inside that gate, the two legs would fight until SELB
falls (the OAI22 gave the OR of the legs instead). The DR-3 offset sweep, not built yet,
will show whether this case occurs.

**Bench.** The coarse per-point figure (`ref_shift_coarse_pct_max`, the REF-high period
measured last) reads up to 0.75 % in the slow bands at 0.5-0.65 V (run ring, tt), but
this is start-up drift, and it is kept only for the record.
