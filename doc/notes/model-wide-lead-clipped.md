# Model: WIDE read with REF leading never toggled at ss

**Seen.** With the flags deck's copies preconditioned (doc/notes/model-flags-source-edges.md),
WIDE still toggled at none of 30, 60, 120 and 240 ps of REF lead at ss, so the model bench
stopped at its flags step (run model, ss, out build/work/model_ss, before this fix). tt and ff
toggled at 90 and 45 ps.

**Cause.** At ss the select counter opens the window only 121 ps before FB (the window deck's
window_lead_s). A REF that leads by more is gated to the window's opening, and the window gate's
own delay leaves less still: in a scratch copy of the 240 ps copy, UQ rose 20 ps before DQ, far
under the WIDE samplers' threshold. So in the loop at ss WIDE cannot flag a REF-leading error
at all; a REF that leads by more than the window slips instead (SLIP), which the logic also
reads. On the REF-lagging side the comparison is not clipped.

**Fix.** The model's flags deck reads WIDE with REF lagging FB by 30, 60, 120 and 240 ps
(WIDE_OFFSETS_S in model/characterise.py): 90 ps at tt and ss, 45 ps at ff (runs M). The circuit
is unchanged: that the lock detector sees REF-leading errors only through SLIP at ss is a
limit of the window's lead, not yet given a row.
