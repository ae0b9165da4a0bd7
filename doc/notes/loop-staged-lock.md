# Loop bench: the lock deck in parts, restarted from a saved state (tried, set aside)

**Seen.** CI did not finish within its two hours: `.ci/run` took 158 minutes (run T), and the
loop bench 54-60 minutes a corner of it, 2702 s of that (ff) in one ngspice run of the lock
deck: 97 reference periods of the whole MDLL at 200 steps a ring cycle (6.25 ps). In a scratch
copy of that deck (run T's tt lock deck, extracted pump; its first 115 ns, nothing else running) the largest step bound at every
point: 18 556 points in 244 s at 6.25 ps, 9 429 in 153 s at 12.5 ps, 5 609 in 99 s at 25 ps
(where the truncation error began to reject steps: 537).

**Tried.** ngspice keeps one largest step for a whole transient, and only DJ needs 200 steps a
cycle. The deck was split: acquisition and trim check at 100 steps a cycle to 1 ns before edge
57, every vector kept from the period before the first read, and `linearize` onto a grid of half
that span, whose last point is the run's own last point, written by `write` as an ASCII raw file
(the state); from that state, side by side, the phase step with its response at 100 steps a
cycle and an 11-period DJ run at 200.

- With uic, the kit's internal body nodes, which .ic cannot name ('IC on non-existent node',
  4343 of them), started at 0 V. Against an uninterrupted run (scratch, tt, restart at 60 ns,
  both at 6.25 ps) the ring drifted by -0.5 to -2.6 ps over the four cycles to the next
  injection; in the loop at ss (run v1, `signoff sim ... loop --corner ss --out build/v1/loop_ss`)
  the phase error jumped by 7 ps at the restart and took some ten periods to settle.
- Without uic (.ic holds every nameable node for the operating point, which then solves the
  internal ones), scratch restarts at 60 ns and at 64 ns (1 ns before a reference edge) stayed
  within 0.14 ps of the uninterrupted run's edges, and within 0.003 ps after the next injection,
  with VC within 3 uV; a restart from a state made at 12.5 ps showed no slip either.
- In the loop itself (run v2, tt and ss, out build/v2/loop_c) the restarted ring lost a cycle:
  at tt it ran 7 cycles from the first reference edge and stalled 1.25 ns for the next (phase
  error 1249 ps); at ss it stalled 8.7 ns at the first edge. The held operating point equalled
  the saved state at every printed node. The same state with uic, or with .nodeset, stalled as
  well. A restart deck that kept the .ic lines with the body nodes on them (so that ngspice
  refused part of each such line) did not stall: which held node breaks the continuation was
  not found.

**Set aside.** The bench keeps one continuous lock deck at 200 steps a cycle. CI's time comes
instead from running seven simulations at a time (Makefile), the hold-level decks side by side
in the loop bench, and the charge, flag and lost-REF decks side by side in the model's
characterisation (model/characterise.py); the lock deck keeps only the vectors it writes.
