# Model: an injection offset of 37 ps that the transistor loop does not show

**Seen.** The model bench's window deck gave an injection offset (the injected cycle's length
less a free-running one) of +37.0 ps at tt, -4.2 ps at ss and +49.9 ps at ff (runs model, out
build/work/model_*, before this fix). The transistor loop at tt has 5.0 ps of DJ (run loop, tt),
and with the new parameter files the logic bench's lock cases failed on the ring's rate, 2957
to 4408 ppm off 8 x fref, which is the 37 ps over a reference period (run logic, out
build/work/logic1).

**Cause.** The offset was FB's time from the previous injected REFO edge less eight periods
at ring_hz, the rate that the ring deck measured for that band and control voltage. The ring
deck and the window deck differ by about 0.3 % in the ring's rate (bias settling and the
window deck's stalls), and 0.3 % of a reference period is 30 ps, all of which landed in the
offset.

**Fix.** The window deck takes the ring's period from its own last seven FBO cycles before FB
(model/characterise.py, window_timing). Rerun: +4.0 ps at tt, -6.5 ps at ss, +6.0 ps at ff
(runs model, out build/work/model_*), and the logic bench's lock cases pass with ring errors
of 352-389 ppm at tt (run logic, out build/work/logic3).
