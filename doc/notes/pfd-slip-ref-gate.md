# pfd: a slipped window gave DN through the whole stall, and the restarting edge a second pulse

**Seen.** The behavioural loop first showed it (note "Loop: a slipped window pumps the wrong way
when the REF flop sees REFO alone"). On transistors: a scratch run of bench `pfd`'s copy L (the
slipped window: REF high since 12.05 ns, WIN rising at 12.45 ns, FB's natural edge at 12.75 ns, the
next REF edge at 22.05 ns inside the still open window) with the PFD as it stood (REF flop clocked
by REFO through a dummy AND), tt: DN from 13.27 ns to 23.01 ns (9.7 ns, for a ring that was slow),
then a second, 0.44 ns UP pulse from the restarting REF edge at 22.05 ns; EARLY went to 1 at
13.28 ns and back to 0 at 22.55 ns, the restarting edge overwriting the grant.

**Cause.** The REF flop only saw REFO's own edge, and the REF edge that belongs to this window came
before it opened; nothing stopped the PFD comparing again after its reset, so the REF edge that
restarts the stalled ring was taken as a new comparison (DR-3 asks that it be blanked), and the
arbiter and EARLY's capture clock saw it too.

**Fix.** The REF flop is clocked by REFO AND WIN, the same gate as FBO AND WIN, both fed by WIN
through one buf_1 so the reset is released first (note "pfd: reset release too close to the gated
clock"). A flop DONE, set by the comparison's own reset and cleared only while WIN is low, holds
the detector in reset and blocks EARLY's capture clock until WIN falls. Bench `pfd`, copy L, tt:
one UP pulse in the slipped window (slip_up_pulses = 1), UP minus DN 218 ps (slip_net_ps; a is
300 ps, less the 80 ps buffer), no pulse at 22.05 ns, EARLY 1 after the window (slip_early = 1),
and the next window compares normally (after_slip_dn_ps = 99 for FB leading by 100 ps). The same
at ss (189 ps) and ff (238 ps).
