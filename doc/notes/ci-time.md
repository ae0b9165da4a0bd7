# CI: over its two hours

**Seen.** `.ci/run` took 158 minutes in run T and 138 in run V (8 cores), against the two hours
CI allows and the 30 minutes the specification aims at. In run V gavotte's spec check took
6316 s, its three faults 1595 s and pump.toml about 6 minutes. The loop bench's three corners
ended last: they started 32 minutes in and ran 63-72 minutes each.

**Cause.** Three things, read off run V's timings and the order in which `signoff run` hands out
its runs (the rows' order, the specification's first):
- The loop bench's single transistor run of 98 reference periods (about 195 of the check's
  core-minutes; doc/notes/loop-two-runs.md).
- The queue: the pump bench's 129 short runs (40 mismatch samples at three output voltages, and
  the corners) come second, so the deadzone and div runs, the longest after the loop, start only
  once they have been handed out. One bench at tt each, beside five to ten other runs on this
  machine (runs prof/*, `signoff sim ... BENCH --corner tt`): ring 21.4 minutes, deadzone 26.1,
  div 33.4, offset 14.7, align 16.9; one pump run 17 s alone (14 s of it in its 20 operating
  points, each with gmin stepping).
- The faults: `signoff run` gives each of gavotte's three faults a third of its slots, two of
  seven, so the pump fault's model bench ran its three corners in two rounds.

**Fix.**
- The loop bench in the specification's two-run form (doc/notes/loop-two-runs.md).
- Nine simulations at a time on a 32 GB swap file (Makefile, .ci/run): three slots for each
  fault, so each fault's corners run at once, and more of the check's runs at once. The model
  bench's pump deck runs in two halves one after the other (3 GB each, not 6 GB), so that its
  three corners beside the deadzone runs do not fill memory and swap together.
- The loop bench's model parameters run beside its transistor runs, in a folder of their own.

A queue model of the check with the times above (runs on a slot each, handed out in the rows'
order; /tmp scratch script, not kept) put the check's end at 87 minutes with seven slots and the
loop at 25 minutes a corner, 66 with nine, and 119 with seven and the old loop, against 105
measured in run V: it runs about 12 % long.

**Result, run W** (`.ci/run` on a clean clone of b86ac01, nine simulations at a time on the
swap file, 8 cores): gavotte's spec check took 6007 s (100 minutes; 70 of 90 items passed,
every failing row on `signoff/pending`), against 6316 s in run V. Its faults were still
running when the run was stopped at 125 minutes, so it would have ended near 130 minutes with
pump.toml. The nine slots did not shorten the check as the queue model said, because the
check's runs kept the 8 cores busy from the first minutes to the last (load 9-15): its end is
set by the work, not by the queue. The loop bench's corners, started 38-41 minutes in, took
29-56 minutes beside the others, and the pfd bench (six extracted pumps as the PFDs' loads,
16-17 CPU-minutes a corner) ended last in the spec check and again in the faults.

**Fix 2.** ngspice 45 takes the Sparse 1.3 solver unless a deck names KLU. The ring, loop and
injection decks named it; the pfd, deadzone and div decks and the model's characterisation decks
did not. With `.options klu` (one bench at tt each, beside other runs, in a scratch copy):

| deck | Sparse 1.3 | KLU | figures |
|---|---|---|---|
| pfd, tt | over 16.6 CPU-minutes (run W) | about 9 CPU-minutes, 946 s (run k/pfd_tt) | equal to seven digits |
| deadzone, tt | 2004 s beside run W's other runs | 1188 s beside run W's faults and the other k runs (run k/deadzone_tt) | charges within 0.3 %; the same rows met and missed (gate width 10.713 ps) |
| model, tt | 989 s (run W) | 969 s (run k/model_tt) | within 0.05 % (bandwidth 2.6944-7.4153 MHz) |

The model bench gains little: its longest deck (EARLY and WIDE flags, PFD copies alone at 2 ps
steps) is not bound by its matrix.

**Result, run X** (`.ci/run` on a clean clone of d274f9e, nine at a time; for its first 40
minutes one more ngspice run, run hs/ss, took a core): the deadzone runs took 14-17 minutes
against 30-37 in run W, but the div runs were no shorter (about 47-60 minutes) and the spec
check again ended with the loop bench's third corner, ff, handed out 38 minutes in and still in
its transistor runs at 80 minutes. Its loop figures at tt and ss
equal run t4's (DJ 2.83 and 19.38 ps, model agreement 3.81 and 4.70 %, gain agreement 17.39
and 1.86 %). The spec check ended OPEN in 6190 s (103 minutes), with the same 70 of 90 items
passed and the same rows failing as run W, all of them pending. Its faults took 662 s, all three caught (KLU shortened the
pfd and model benches they run), and gavotte ended SIGNOFF OPEN; pump SIGNOFF PASS; `.ci/run` exited 0 after
7266 s, 66 s past CI's two hours.

**Fix 3, not yet run in CI.** Ten simulations at a time instead of nine (Makefile), so that
the loop's ff corner starts with the other two, about 26 minutes in instead of 38, and the
pump-charge deck of pump.toml with KLU. By the runs above, the check should end about 10
minutes sooner (and run X lost about 5 minutes to run hs/ss); no `.ci/run` at ten has been made yet, and the pending key ci-time stays.
