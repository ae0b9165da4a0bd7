# Loop bench: the trim check's last read saw the phase step

**Seen.** In every loop run on the extracted pump (runs R and T, tt / ss / ff) the sign-sign trim
check read EARLY as 1, 1, 0 at its three reads, so the bench printed trim_flip = 1 at every
corner. With the step moved (below), the same reads gave 1, 1, 1 at tt, ss and ff (the
acquisition part of the staged deck of doc/notes/loop-staged-lock.md, at 100 steps a ring
cycle: run v2, `signoff sim signoff/gavotte.toml loop --corner c --out build/v2/loop_c`, and the
same at tt with the DJ run at 400, out build/v2/dj_halfstep_tt).

**Cause.** The check reads EARLY half a reference period after edges 40, 48 and 56. The phase
step of the model comparison (REF 100 ps late) came at edge 56 (STEP_AT = ACQUIRE +
TRIM_STEPS x TRIM_PERIODS), so the third read sampled the arbiter after the stepped comparison,
where FB leads by about 100 ps and EARLY is 0 whatever the trim. The flip at the last read was
the step's, not the trim's.

**Fix.** The step now comes at edge 57, after the last read (benches/loop.py, STEP_AT). The check
itself is unchanged: two codes after the preset, 8 periods each.

**Result.** With no step in its reads the check does not reach the flip within two codes at
any corner: the zero-offset preset (trim deck) leaves the loop more than two codes from the code
where EARLY flips, with REF leading by 4-11 ps through the reads at tt and ss (runs v1 and v2). The row
loop_trim_flip, met before only through the step, is unmet and stands on signoff/pending. A
check that tries more codes costs 8 reference periods of the whole MDLL a code at each corner.
