# Logic: no CAL_FAIL when lock never comes

**Seen.** Logic bench, case `trim_at_range_end` in its first form (benches/logic.py run by
hand, provisional model_tt.json, 100 MHz): the pump's own offset was moved by 40 trim codes to
push the trim past its end. No CAL_FAIL and no CAL_DONE came within 4000 reference periods. The
sequencer went round the band search, ALIGN and acquisition again and again.

**Cause.** An offset of 40 codes (about 110 ps in the model) leaves every comparison wider than
the WIDE threshold (50 ps), so the lock count of 32 clean periods never filled and the trim,
which runs only once locked, never started. The acquisition time-out sent the sequencer back to
the band search with no limit, and nothing reported the failure.

**Fix (rtl/mdll_sequencer.sv).** An acquisition that times out after a search that was itself
started by a time-out ends in the fail state with CAL_FAIL, INJ low and HOLD on. The 40-code
offset is now case `lock_cannot_come` (CAL_FAIL after 1464 periods, state 7). The trim-end case
moves the arbiter's flip point 100 ps early instead, so the loop stays locked while EARLY reads
1 at every step (CAL_FAIL after 804 periods at TRIM +15). Both from the same hand run of
benches/logic.py with the provisional model_tt.json.
