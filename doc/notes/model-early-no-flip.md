# Model: EARLY does not flip within 8 ps of zero offset

**Seen.** The model bench's flags deck runs PFD copies with REF leading FB by -8, -2.5, +2.5
and +8 ps (EARLY) and by 60 and 120 ps (WIDE). WIN rises with the lead the window deck
measured and falls after the later edge by the close it measured near lock: 166 ps at tt and
109 ps at ff. EARLY read 0 after every one of the four near comparisons at tt and ff, and 1
after the 60 and 120 ps ones. WIDE toggled at 60 and 120 ps at ff and at neither at tt.
The cells were pfd as of 06:11 UTC, div8 as of 05:58 UTC and cp as of 06:11 UTC (runs model,
tt and ff, out build/work/model2/fin_tt and fin_ff).

**Cause.** Not traced. EARLY starts at 0 from the operating point in this deck, so the four
near copies cannot tell a flip beyond +8 ps from a capture that never happened. The PFD's
capture flop is clocked about 100 ps after the later edge, and the arbiter drops both inputs
once WIN falls (doc/notes/pfd-early-flip-ss.md). A window that falls 109-166 ps after the later
edge leaves little or no room for that capture, and the WIDE samplers follow the detector
outputs, which are later still.

**Next.** Run the pfd bench with the counter's close near lock (109 ps at ff, 166 ps at tt) and
with EARLY preset to 1. If the capture is missed, either the counter must hold WIN longer near
lock or the capture must be clocked from the stretched window. Until then the model bench
fails at its flags step with this message, logs the loop figures with EARLY's flip at 0 and
WIDE at 50 ps, and writes a parameter file that lists both under design_values.
