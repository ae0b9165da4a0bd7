# Loop bench: the DJ span ran at 100 steps a cycle, not 200

**Seen.** `make dj-halfstep` (the loop at tt with LOOP_DJ_STEPS=400) gave the same DJ as the
run at 200, 5.005 ps, with the same eight periods to 0.1 ps, and its lock.dat had one row more
than the other's. Over the DJ span both records step 12.50 ps every time: 102 steps a ring
cycle, the deck's largest step of a cycle / 100 (runs loop, tt, out build/work/loop6_tt and
build/dj-halfstep, read with numpy).

**Cause.** The span's breakpoints came from `PULSE(0 1 t_dj dt dt 0 2dt)` into 1 Mohm. ngspice
takes a pulse width of zero as not given and uses TSTOP, so the source rose once and set no
further breakpoints. A scratch deck showed it: with PW 0 the 10 ns after the delay held 90
points at a 125 ps largest step, as before the delay; with PW = dt, 7069 points, since ngspice
restarts from a small step after every breakpoint (about 4.4 points each).

**Fix.** The lock deck's largest step is a ring cycle / DJ_STEPS (200) over the whole deck,
with no breakpoint source; `make dj-halfstep` runs it at 400. The deck takes about twice as long.
The band search and hold-level decks keep 100 steps a cycle. Every DJ figure before this fix
(the first loop's 102.5 ps and the 4.9-16.3 ps of the loops of this issue before it) came from
100 steps a cycle; the README's table gives those of the runs after it (runs L and H).

**Result.** Run L at tt: DJ 4.705 ps with the last 80 ns at 6.250 ps a step (202 a cycle); run
H (`make dj-halfstep`): 4.628 ps at 3.125 ps a step (402 a cycle), 0.08 ps apart. Both read
from their lock.dat with numpy.
