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

**Fix.** `make signoff` (which `.ci/run` calls) runs `signoff run -j 3`, at most three
simulations at a time (SIGNOFF_JOBS). CI is then slower than run F's 100 minutes; it was not
timed in this session. Cutting the deadzone deck to one copy run eleven times was set aside:
the eleven offsets share one time grid on purpose (DR-14).
