# Model: REF's source edge slower than FB's, and flops left as the operating point set them

**Seen.** With the PFD of doc/notes/pfd-early-hold-pair.md, the model bench (`signoff run` in
the working tree, 12:50 UTC, benches model at tt, ss and ff) still failed at its flags step:
EARLY read 0 from -8 to +8 ps at tt and ss, and WIDE toggled at neither 60 nor 120 ps at tt
and ss. Its charge deck read -0.549 fC at zero offset at tt with UP and DN of equal width
(461 and 473 ps), which put the model's trim at +15, the end of its range, at every reference.

**Cause, EARLY and charge.** The decks drew REF with `_pwl_clock`, which ramps over
2 edge / 1.2 = 167 ps, and FB with a 100 ps ramp. In a scratch copy of the flags deck at tt
with REF leading by 8 ps at the source, REF's gated edge inside the PFD came 4 ps after FB's,
so the detector saw FB leading. The loop's REFO and FBO are matched taps with equal edges.
**Fix.** REF's ramp is 100 ps as well (SAME_EDGE_S in model/characterise.py). Rerun
(runs model, tt, ss, ff, out build/work/model_*): charge at zero offset -0.207 fC (tt),
-0.044 fC (ss), -0.401 fC (ff); EARLY flipped at ff.

**Cause, WIDE.** The same scratch deck with REF leading by 120 ps showed both WIDE samplers
holding 1 from the operating point: the clear pulse at WIN's rise (141 ps) pulled their
outputs low for about 90 ps and they came back to 1 with no clock, so the OR into the toggle
flop never rose and WIDE never toggled. A running loop reaches each window with samplers that
a real comparison set; the pfd bench, whose copies compare several times, toggles WIDE twice
for two wide comparisons (pfd_wide_toggle).
**Fix.** Each flags copy first makes one comparison at zero offset, 5 ns before the measured
one (FLAGS_FIRST_S), and EARLY and WIDE are read just before the second and at its end.
Whether the 141 ps clear is long enough for a sampler that holds 1 after a real wide
comparison at every corner is not shown by this deck; the pfd bench's wide_toggles_wide at
each corner is the check that covers it.
