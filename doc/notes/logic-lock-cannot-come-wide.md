# Logic bench: "lock cannot come" locked once WIDE's threshold was measured

**Seen.** With the model's parameter files from the model bench (runs model, tt, ss, ff, out
build/work/model_*), the logic bench failed one case of twelve: lock_cannot_come reached
CAL_FAIL after 818 reference periods but in the locked state (5), not the fail state (7)
(run logic, out build/work/logic2).

**Cause.** The case set the pump's offset 40 trim codes off, which at tt is 46 ps. Against the
50 ps design value of WIDE's threshold that left every comparison wide, but the model bench now
measures the threshold (90 ps at tt), so the loop locked, the trim ran to its end and raised
CAL_FAIL from the locked state, as the logic is built to (a trim failure flags the calibration
and leaves the loop locked with its best code; trim_at_range_end covers it).

**Fix.** The case sets the offset from the parameters: TRIM's 16 codes plus twice the WIDE
threshold in codes, so that no comparison is narrow whatever the trim does. It then reaches the
fail state after 1464 periods, with HOLD on and INJ low (run logic, out build/work/logic3:
failures 0 of 12).
