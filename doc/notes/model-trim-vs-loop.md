# Model: its trim code sits 4-5 codes from the transistor loop's at tt and ff

**Seen.** The model bench's calibration settles TRIM at +6 at tt, +1 at ss and +15 (the end of
the range) at ff (runs M). The transistor loop's sign-sign check finds EARLY changing sign at
+2 at tt, +1 at ss and +10 at ff (runs L). The model's parameter files put the pump's charge at
zero offset at -0.207 fC (tt), -0.044 fC (ss) and -0.401 fC (ff), with 73-75 nA of trim a code
times the UP width. The loop bench's own trim deck (PFD, pump and filter at the lock voltage
and the chosen ICP, with the counter's window timing) reads +0.012 fC at tt, +0.087 fC at ss
and -0.199 fC at ff at TRIM 0, and presets 0, -1 and +8 (runs L).

**Cause.** Not traced. The two decks differ in the ICP (3 in the model's charge deck, the chosen
code in the loop's), VCP (0.85 V against the lock voltage), the window's timing (the model's
window deck against the loop bench's table) and the load on UP and DN (6 fF against none).
The model's EARLY flip reads 0.0 ps from copies 5 ps apart, so a flip within ±2.5 ps of zero is
not resolved either.

**Effect.** The logic bench closes its loops around the model, so at ff its trim runs to +15
and stays one code from the end; the lock cases still pass (run G). In the transistor loop the
trim keeps 5 codes to its upper end at ff (loop_trim_reach_high, runs L).

**Next.** Take the model's charge at zero offset at the chosen ICP and the lock voltage, and
resolve the EARLY flip to 1 ps, then compare the codes again.
