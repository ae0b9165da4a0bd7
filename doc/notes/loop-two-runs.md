# Loop bench: one long transistor run replaced by the specification's two runs

**Seen.** CI did not finish within its two hours (runs T and V, 158 and 138 minutes on 8
cores). In run V the loop bench took 3769-4352 s a corner, 3160-3406 s of it in one ngspice
run of the whole transistor MDLL: 98 reference periods at 200 steps a ring cycle (acquisition
from the hold level, the sign-sign trim check, a phase step and 40 periods of response, DJ from
the last 8). Its three corners used about 195 core-minutes of the check's roughly 700, and
began 32 minutes in, behind the runs that the locked rows list first. Splitting that run into
parts restarted from a saved state lost a cycle at the restart (loop-staged-lock.md).

**Cause.** A loop run of the whole MDLL on transistors costs about 21 s a reference period at
200 steps a cycle on an idle core and 33 s beside six other runs; acquisition and the trim
check alone need 57 periods. The specification's check allows for this: where the closed-loop
run would take over 30 minutes a corner, two runs serve in its place, a settling run with
behavioural oscillator and dividers fitted to their benches at that corner, and ten reference
cycles on transistors alone, started in lock, which show the right count and a correction of
the right sign.

**Fix.** benches/loop.py now makes those two runs (the band search, the hold-level decks, the
trim preset and the filter's capacitances are as before):

- *Lock voltage on the transistors.* Decks of the whole transistor MDLL with VC held by a
  source, injecting, seven reference periods each: the natural edge's error against REF at
  compared edges 5 and 6, first at three VCs 30 mV apart about the hold levels' estimate (the
  parabola's root), then at two 5 mV either side of that (the line's root, beside the settling
  run). The logic's start takes four periods (the select time-out's capacitor stalls the ring through
  ALIGN and the counter realigns once at the next window: at tt a 2.5 ns stall before compared
  edge 3, run n1/loop_tt), so the earlier edges are not the ring's own. At tt the natural edge
  met REF at 0.830 V, 10 mV under the estimate from the hold levels (0.840 V): the REF leg and
  the injected cycle move the ring's rate in lock from its free-running rate.
- *Settling run.* PFD, pump (the extracted layout in signoff's runs), filter and bias block as
  transistors; the ring and select counter behavioural (benches/ringdiv_settle.spice): a phase
  count charged at the ring's rate through the hold-level points, scaled so that the natural
  edge meets REF at the transistor lock voltage, FBO at the count's eighth cycle, WIN opening
  at the corner's window time, and every REF edge restarting the count. It starts as the lock
  deck did (the logic's start order, VC at the nearest hold level), acquires for 40 periods,
  runs the sign-sign trim check (two codes, 8 periods each) and holds 16 more, over which lock
  is judged. Largest step 50 ps.
- *Ten reference cycles on transistors, started in lock.* Two runs side by side at 200 steps a
  ring cycle, VCP, VC and the hold level (a source on the bias block's ladder tap) at the
  transistor lock voltage less the settling run's error over the slope of the natural edge,
  TRIM at the settling run's code, ALIGN and INJ in the logic's order, HOLD released half a
  period before compared edge 8, then twelve reference cycles (20 periods in all). The held run
  gives the count of output cycles in each of its last 8 periods, DJ and power; the stepped run
  moves REF 100 ps late from compared edge 10, and its error less the held run's, edge by edge,
  is the response compared with the model (the model's stepped run less its held run, as many
  periods, its parameters measured beside the transistor runs) and gives the sign of the
  correction: REF late meets a natural edge early by the step, injects and resets the ring's
  phase, and the next natural edge comes late by part of the step (G of it) once the pump has
  slowed the ring.
- Two starts were tried and set aside. HOLD low from the start: the start's stalled comparisons
  pumped VC from 0.829 V to 0.703 V at tt and the loop slipped every other period (run
  h/tran_tt). HOLD released half a period before edge 4: HOLD does not stop the pump, and the
  stalled comparison at edge 3 (a DN pulse of 1.1-1.5 ns) pulls VC 7 mV down at tt and 26 mV at
  ss while VCP is held; VC comes back with a time constant near 10 ns, and at ss the run began
  61 ps off and slipped out of its window (run n2/loop_ss). Released before edge 6 it stayed in
  its window but was still 10 ps off through the DJ span, which read 22.0 ps at ss (run
  h/t3_ss).
- loop.locked is 1 when the settling run holds lock, every one of the held run's last 8 periods
  holds 8 output cycles with its error inside the 50 ps window, and the stepped run shows the
  step at its edge and a correction of the right sign after it.

**Result.** Runs t4/loop_c: `signoff sim signoff/gavotte.toml loop --corner c` on the
extracted pump, the three corners at once on 8 cores.

| | tt | ss | ff |
|---|---|---|---|
| band, ICP, trim preset | 6, 4, +1 | 0, 7, -1 | 15, 2, +13 |
| lock voltage: hold levels / wide fit / narrow fit | 0.8399 / 0.8319 / 0.8321 V | 0.7907 / 0.7596 / 0.7600 V | 0.8248 / 0.8226 / 0.8227 V |
| settling run: error over its last 16 periods | 5.6 ps | 4.3 ps | 15.8 ps |
| trim check: codes, EARLY | +1..+3, 1 1 1 | -1..+1, 1 1 1 | +13..+15, 1 1 1 |
| transistor runs: count, in window, correction | yes, yes, yes | yes, yes, yes | yes, yes, yes |
| DJ after trim, 200 steps a cycle | 2.83 ps | 19.38 ps | 5.22 ps |
| power | 5.475 mW | 5.000 mW | 6.226 mW |
| model agreement | 3.81 % | 4.72 % | 6.01 % |
| loop gain agreement | 17.39 % | 1.86 % | 19.02 % |
| wall time | 1982 s | 1843 s | 2372 s |

The trim codes and EARLY reads are those of the single lock deck (run V), so loop_trim_flip
stays unmet and loop_trim_reach_high stays at 0 at ff. DJ at ss (15.27 ps in run V) is within
2 ps of its limit: over the DJ span the held run's error still moves from -4.5 ps to +0.3 ps toward
the settling run's +4 ps, and the injected cycle (1237 ps) and the last (1257 ps) set it.
With the step halved (run hs/ss: run t4/loop_ss's held deck at 400 steps a ring cycle, run
alone with ngspice and measured by loopmeasure.measure_locked_runs) DJ at ss is 19.60 ps, each
of the eight output periods within 0.2 ps of the 200-step run's, so 200 steps resolve it. The
gain agreement at tt and ff is within 3 % of its limit (15.31 % and 18.18 % in run V, where the
model started one period later).
