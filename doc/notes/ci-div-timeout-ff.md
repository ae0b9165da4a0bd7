# CI: the div bench at ff stopped by its time-out

**Seen.** `.ci/run` on a clean clone of commit 57e1fa9 (run AF: HOME unset, 8 cores, no swap
file, 03:08:35 - 04:06:29 UTC on 25 December, 57 min 55 s, peak 14 495 MB, 422 CPU-minutes)
ended SIGNOFF FAIL on gavotte. The div bench at ff had not finished when its 40-minute time-out
came. Its log ends in the last of its fourteen runs (align run 7), in that run's operating point
(dynamic gmin stepping). The eleven div rows read no value at ff. Every other check passed as in run AE, and its other 234 figures equal run AE's. Run AE,
on the same decks and cells (57e1fa9 changed only notes after 5acc01b), ended the div bench at
ff after 32 minutes. Run AF was slower all through: the longer benches' wall times were 10-100 % longer, and its
CPU time was 422 minutes against 339 for the same work. The machine reported no steal time, and
that difference was not traced.

**Cause.** The time-out was cut from 100 to 40 minutes when the div bench began from an
operating point, from runs of the bench beside a few others (7-12 minutes of wall, runs div5_*).
In CI the loop's decks run at nice -5, ahead of it, and the div bench shares the cores they
leave with the other runs. There its ff corner, 10.5 CPU-minutes alone, takes three to four times its CPU
time in wall time. The flow bench had the same margin: its 30-minute time-out against 22 and 25
minutes in runs AE and AF (7.6 minutes alone).

**Fix.** The time-outs are set from the wall time in CI, not from a lightly loaded run: div 90
minutes, flow 60 minutes (signoff/gavotte.toml). The benches and their rows are unchanged. The
other time-outs are at least twice the longest wall time seen in runs AE and AF: ring 90
against 32, inject 90 against 30, loop 100 against 34, model 45 against 16, deadzone 20 against 6,
and pumpstart, pumptran and outbuf against 3 minutes or less.

**Run after the fix.** Run AG (`.ci/run` on a clean clone of f79b5c7, 04:09:01 - 04:58:52 UTC,
49 min 52 s, peak 14 562 MB, 359 CPU-minutes) passed, and every figure equals run AE's. The div
bench at ff took 34 minutes and the flow 21.
