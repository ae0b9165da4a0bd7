# Logic: relock after a reference change left VC outside the pump's range

**Seen.** Logic bench, case `reference_change` in its first form (benches/logic.py run by hand,
provisional model_tt.json): locked at 100 MHz in band 5, the reference was moved to 80 MHz. Lock
dropped after 9 periods, the sequencer ran ALIGN in the same band and relocked 60 periods later
with VC at 0.388 V. The bench's containment check failed (band 5 spans 726-858 MHz between the
hold levels, so 640 MHz is not contained).

**Cause.** After a loss of lock from WIDE the sequencer keeps the band and restarts from ALIGN,
which brings a quarter-period phase step back in tens of periods (case `phase_step`). It falls
back to a new band search only when acquisition times out (256 periods). The model extrapolates
the ring's frequency linearly below 0.5 V, so band 5 reached 640 MHz at 0.388 V and the time-out
never came. Whether the transistor loop can also settle below 0.5 V has not been run.

**Fix.** None in the logic yet, because it cannot see VC. The bench now checks that VC lies
between 0.5 and 1.2 V at every lock, and the reference change is 100 to 95 MHz, which band 5
contains (relocked in 44 periods at VC 0.752 V, same hand run). A change beyond the band's
reach needs the model to stop the ring or the pump at the ends of the control range before the
time-out path can be checked.
