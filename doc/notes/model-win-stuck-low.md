# Model: the window deck saw WIN stay low with the select counter as changed at 04:54 UTC

**Seen.** The model bench times the window on the ring, counter and PFD with INJ high and REF
about 600 ps late. With cells/div8.spice as of 04:54:41 UTC (run model, tt, started 05:01 UTC)
and as of 05:02:49 UTC (run model, ss, started 05:07 UTC), WIN never rose: its largest value
over the measured period was 2 mV (tt) and 1 mV (ss), and the PFD made no UP or DN pulse. The
ring still waited for REF at its window (FBO stayed high until REF had passed through), so the
select itself worked. With div8 as committed at 8beba25 and as of 04:05 UTC the same deck
measured WIN opening 291 ps and 206 ps ahead of FB (scratch run and run model, tt).

**Cause.** Not traced here. Those versions drive WIN from an o21a_2 cell on H, its delayed
copy HD and the window term WO, so that the window closes a delay after FB for a late REF.

**Fix.** None in the model. The bench fails at its window step ("no window opening in the last
period") rather than run on a loop whose PFD never compares. The parameter files for tt and
ff were made from the cells as committed at 8beba25, by running benches/model.py by hand on
signoff's header and netlist. At ss those cells also stop the bench at its window step: DN
rose 777 ps after FB, after REF, and had not ended 1 ns later (run by hand, ss), so there is
no ss parameter file yet.
