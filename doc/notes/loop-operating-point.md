# Loop: ngspice finds no operating point for the whole MDLL at ff

**Seen.** Loop bench at ff (signoff run, commit daf514d's configuration): the band search's first
deck (band 8, INJ low, HOLD on) failed dynamic and true gmin stepping and source stepping, and
ngspice went on to its transient operating point with the default 10 us in 100 ns steps; the
run was still there after 18 minutes. At ss one deck (band 0, hold level 00) hung the same way.
At tt source stepping succeeds.

**Cause.** About 1000 devices with a free-running ring, cross-coupled latches and flops: the
DC problem has no unique answer and stepping the supplies does not track one.

**Fix.** benches/loop.py's .spiceinit sets `optran 1 1 1 50p 60n 0`: the usual iteration, gmin
and source stepping first, and where they fail a 60 ns transient operating point in 50 ps steps
with the sources at their t = 0 values (the bias starts in about 30 ns, the ring runs). Scratch
copy of the ff deck: "Transient op finished successfully", band 8 at 0.85 V ran at 1136 MHz.
An earlier try that started every deck from a supply ramp (`uic`) needed over 55 ns for the
bias, the pump's buffer and VCP to settle (VCP 0.73 V against a VHOLD of 1.05 V at 55 ns, run
loop, tt), so the operating point stays the first choice.
