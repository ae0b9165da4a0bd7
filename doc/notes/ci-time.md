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

**Result.** (from the CI run below)
