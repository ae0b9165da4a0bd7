# CI: the deadzone runs were killed for lack of memory once the pump was extracted

**Seen.** In run F (`.ci/run` on a clean clone of e80b35b, the first with the extracted pump in
gavotte), ngspice exited with code -9 in the deadzone bench at tt, ss and ff, so dead_zone and
the deadzone rows were not measured. In run C (the pump's schematic) only the tt run had died,
with other simulations of this session running beside CI.

**Cause.** A scratch deck with three copies of the extracted pump (338 devices each) held
1.06 GB in ngspice, and the same deck with none 18 MB: about 0.35 GB a copy. The deadzone deck
holds 13 pumps (6.5 GB, runs y/dz_tt and y/dz_ff), the pfd bench's 3.3 GB and the model's pump
deck 6 GB, and `signoff run` started eight runs at once on a 23 GB machine, so the three
deadzone corners together with any other deck exceeded it.

**Fix.** `make signoff` (which `.ci/run` calls) runs `signoff run -j N` with N from the machine's
swap (SIGNOFF_JOBS): three simulations at a time with none, five with 8 GB or more. `.ci/run`
gives a machine with no swap a 16 GB swap file for its run, where the machine allows it (it did
here), and removes it at the end. With three at a time CI would take about four hours (the benches'
CPU time, about eleven hours in all, over three cores), longer than a session can wait; with five
the three corners of the deadzone deck (19.5 GB) fit beside two smaller runs, and the swap file
takes any overlap beyond.

Cutting the deadzone deck to one chain run eleven times was tried and set aside: it holds about
1 GB (a scratch run at tt), but the eleven offsets share one time grid on purpose (DR-14), which
separate runs would not. The per-copy figure is the kit's: each transistor instance carries its
own copy of the model's bins (the models are subcircuits whose cards depend on the instance's size),
about 0.8 MB a device, and the extraction lists each finger as a device (335 against the
schematic's 99).

**Later.** From commit 63d8aec the Makefile runs seven at a time with the swap file (run V:
the three deadzone corners, a ring and three div runs held 23.2 GB together; the swap in use
read 0.8 and 1.5 GB where it was sampled, and no run was killed).

**Now.** From commit 27bec42 CI runs with no swap file: the deadzone and pump-charge decks hold
one pump each (0.9 and 0.7 GB a corner instead of 6.5-7.4 and 3.6 GB), and the Makefile runs one
simulation a core, at most eight, one for each 2.5 GB available (doc/notes/ci-time.md, runs Y2
and AA).
