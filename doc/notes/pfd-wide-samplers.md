# pfd: WIDE samplers cleared too early, a threshold below zero, then a slow edge at ss

**Seen.** Bench `pfd` (schematic). First cut, tt: wide_toggles_wide = 0 over two comparisons of
100 ps. Second cut, tt: wide_toggles_wide = 2 but wide_toggles_narrow = 3, one toggle for each
comparison of 25, -25 and 0 ps. Third cut: right at tt and ff, but wide_toggles_wide = 0 at ss.

**Cause.** First: the two sampling flops were held in reset while WIN was low. Their clock-to-Q
(about 200 ps at tt) ended after WIN's fall in a 100 ps comparison, so the capture was erased
before it could clock the toggle flop (the sampler output reached 0.55 V, then fell). Second:
each sampler's clock passed a buf_1 (about 60 ps), and the flop's setup is only about 25 ps at tt
(scratch run, sampler clocked by DQ and reading UQ directly: 0 at 20 ps of offset, 1 at 30 ps),
so the threshold sat below zero and every comparison looked wide. Third: the delayed data was
taken from the detector flop's own output, whose rise on its load took 250 ps (10-90 %) at ss,
so two inverters added 130 ps there.

**Fix.** The samplers are cleared by a short pulse at WIN's rise (NAND of WIN and WIN inverted
through a clkdlybuf4s15) and hold until the next window. The detector flops are dfrtp_2, and each
sampler reads buffered copies (buf_1) of both outputs: clocked by one, reading the other through
two inv_2. Bench `pfd` then gave wide_toggles_wide = 2 and wide_toggles_narrow = 0 at tt, ss and
ff with wide comparisons of 150 ps and narrow ones of 25 and 0 ps.

**Threshold, as run.** A scratch scan at ss (nine copies, REF leading by 10 to 130 ps) put the
threshold between 100 and 115 ps (a sampler reading its partner undelayed: 70-85 ps, so the
flop's setup at ss is about 75 ps). At tt a 100 ps comparison toggled and a 25 ps one did not. The
window is therefore about 50 ps only at tt and nearer 110 ps at ss; the logic's lock count
should take that spread (it is the kit flop's setup, which triples from tt to ss).
