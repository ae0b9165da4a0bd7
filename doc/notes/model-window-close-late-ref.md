# Model: the PFD decks closed the window too early for a comparison near lock

**Seen.** The window deck of the model bench let REF come 600 ps after the ring's natural edge.
With the select counter as of 05:58 UTC, WIN fell 377 ps (ss) and 167 ps (ff) after FB,
before REF (runs model, ss and ff, out build/work/model2/ss3 and ff2). The charge and flags
decks then closed WIN that long after FB for every copy, also for the copies within a few
picoseconds of zero offset. In the flags deck EARLY read 0 at every offset from -6 to +6 ps at
both corners, and WIDE toggled at 70 ps but not at 140 ps of FB lead at ff. Both runs
stopped at the flags step.

**Cause.** A REF 600 ps late is beyond the counter's wait, so that probe gives the close for a
lost REF. Near lock the window closes after REF, as it did at tt (326 ps after REF, run model,
tt, out build/work/model2/base_tt). A window that falls 167 ps after FB is inside the least b
that the PFD needs (about 250 ps at ss, doc/notes/pfd-window-ends-comparison.md), so the
arbiter's capture and the WIDE samplers were cut.

**Fix.** The window deck now lets REF come 120 ps late, which keeps the ring waiting (the
injection offset was at most 41 ps, at ff) and gives the close near lock. The charge and flags
decks close WIN after the later edge by that figure. The lost-REF deck closes it after FB at
the same time as near lock, and the parameter file's window_close_s follows from that deck.
