# Loop bench: the ss loop still acquiring through the trim check and the step

**Seen.** `signoff run` in the working tree (12:50 UTC), bench loop at ss: the loop locked
(locked 1, DJ 16.3 ps) but model_agreement read 29.4 % and loop_gain_agreement 64.7 %, where tt
read 2.7 % and 8.8 %. The transistor response to the 100 ps step began at -70.7 ps, not -100,
and rose to 34 ps before it fell. The errors at the PFD over periods 16-31, before the step,
were 81, 113, 126, 129, 126, 117, 107, 94, 82, 70, 59, 49 and 41 ps: the loop was still
acquiring from its VC preset (0.81 V hold level against a lock voltage of 0.78 V), and the
trim check's reads at periods 16 and 24 saw that acquisition (EARLY 1), not the trim.

**Cause.** ACQUIRE, the periods before the trim check, was 16, set at tt, where the error had
fallen to 23 ps by period 16. The step's baseline was the mean of the 8 errors before it, so an
unsettled loop shifted the whole transistor response.

**Fix.** ACQUIRE is 40 periods at every corner, and both responses are taken about their own
settled value (the mean of their last five errors) before they are compared and G is fitted
(benches/loop.py). The lock deck is 24 periods longer. Rerun: runs loop, tt, ss and ff (out
build/work/loop6_*); the figures are in the README's table.
