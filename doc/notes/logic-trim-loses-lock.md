# Logic: a trim that drives the loop out of lock went round for good

**Seen.** Logic bench on a copy with the deliberate fault tests/faults/trim_wrong_sign.patch
(the trim steps the wrong way on EARLY), benches/logic.py run by hand with the provisional
model_tt.json: every lock case ran 4000 reference periods with neither CAL_DONE nor CAL_FAIL
(failures = 10 of 12, 89 s). The loop locked, the trim walked the offset past the WIDE
threshold, lock was lost, ALIGN brought it back with the trim where it was, and the cycle
repeated. An acquisition time-out sent it to a new search, which cleared the trim and began
again.

**Cause.** The sequencer treated every loss of lock as a phase disturbance, so nothing noticed
that the losses came from the trim. A real arbiter with an inverted or shifted EARLY would do
the same (second review case R2-4).

**Fix (rtl/mdll_sequencer.sv).** A second loss of lock while the trim is still running ends
in the fail state with CAL_FAIL. A loss after the trim is done still restarts from ALIGN. The
same faulted copy now shows CAL_FAIL in every lock case within the 4000-period limit (failures
= 10 of 12, 28 s), and the clean logic passes all 12 cases (run logic, tt).
