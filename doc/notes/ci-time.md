# CI time and memory

**Seen.** `.ci/run` on a clean clone of the landed main took 4845 s on 8 cores with a 32 GB swap
file and ten simulations at a time; earlier runs took 138-158 minutes (History, below). The
sign-off cost about 650-700 CPU-minutes, the deadzone, model and loop benches each held 6.5-8.9
GB a corner, and the three deadzone corners alone filled the 23 GB machine.

**Cause.** Read off the benches and runs before/* (`signoff sim signoff/gavotte.toml BENCH
--corner c -j 1` on the untouched tree, commit bcc7807, niced beside the work below):
- each kit transistor costs about 1 MB in ngspice, because the kit's device definitions copy
  their size bins for every instance, so an extracted pump costs 0.3-0.5 GB and a PFD 0.37 GB,
  and decks that hold many copies on one time grid (deadzone 13, pfd 6, the model's pump and
  charge decks) held GBs and took every copy's time steps;
- the div bench started every transient from a supply ramp and settled the ring for about 30 ns
  before each of its ten scenarios;
- the ring bench carried the 16 clkbuf_16 load cells, three bias copies and a gmin-stepped
  operating point at each of its 80 points;
- offset and align each tuned the same ring;
- the pfd fault reran all six PFD copies to judge one copy's row;
- the loop bench started up to five ngspice at once and its band search ran four decks in a row.

**Fix.** One helper a bench, each in its own worktree (the bench's own note names its runs):

| bench | change | note |
|---|---|---|
| div | starts from an operating point with the ring held at one edge and the counter in a set state, reltol 1e-3 as the loop bench, saves only what it reads, the REF calibration in two passes | div8-bench-operating-point.md |
| ring | the reduced PHY load (cells/phyload.spice, held equal by out_load_equiv), one bias copy, the stalled ring's high nodes pinned for the operating point, bypass on the 80 band points only | (bench comments) |
| offset, align | one bench, `inject`, tunes the ring once and runs both scenarios, two decks at a time; the tuning reads fewer levels | div8-sel-runt-early-ref-ss.md |
| pfd | two benches, pfd and pfdearly, each running its cases in turn on one PFD and pump; the EARLY fault runs pfdearly alone | (bench comments) |
| pump | a mismatch sample (the kit's MC_MM_SWITCH at 1) runs only the UP-alone and DN-alone operating points and prints mismatch_pct alone; nominal runs print every figure as before; every compared figure identical as printed | (bench comments, tests/test_pump_deck.py) |
| model, loop | the pump deck on one copy (alter and op), the charge deck on one copy moved from offset to offset, the flags deck saves only what it reads; the loop's band search in two rounds of three decks, the fits cut at their last read edge, at most three ngspice at once | loop-model-bench-cost.md |
| flow | new: the logic through the stock OpenROAD flow, about 7 CPU-minutes | flow.md |

**Result, a corner** (CPU-minutes, wall minutes, peak MB; one bench at one corner with
`/work/measure.sh`-style sampling beside other runs, so wall times include load. Peaks of the
before runs at tt count the signoff process's threads, about 0.9 GB too much; ss and ff do not).

| bench | before tt | before ss | before ff | after tt | after ss | after ff | runs after |
|---|---|---|---|---|---|---|---|
| ring | 19.8 / 27.0 / 2153 | 10.1 / 9.9 / 1306 | 26.5 / 26.1 / 1306 | 8.1 / 8.0 / 850 | 6.9 / 7.1 / 850 | 12.1 / 12.1 / 850 | h/ring2_* |
| div | 32.4 / 43.8 / 3155 | 14.7 / 14.5 / 1916 | 24.1 / 23.8 / 2783 | 6.7 / 6.6 / 1620 | 7.2 / 8.3 / 1621 | 10.5 / 11.6 / 1623 | h/div5_* |
| offset + align | 23.1 / 16.6 / 2109 | 13.3 / 7.0 / 1260 | 20.3 / 10.5 / 1262 | 12.7 / 8.9 / 1510 | 13.2 / 9.2 / 1509 | 14.3 / 8.9 / 1505 | h/inject_final_* |
| pfd (+ pfdearly after) | 8.4 / 8.4 / 4240 | 5.0 / 5.0 / 3324 | 6.1 / 6.0 / 3324 | 2.8 / 2.9 / 2 x 740 | 3.0 / 4.1 / 2 x 740 | 3.1 / 3.2 / 2 x 740 | h/pfd1_*, h/pfdearly1_* |
| model | 10.2 / 11.8 / 8853 | 7.4 / 4.8 / 7773 | 12.1 / 7.9 / 7779 | 5.6 / 4.2 / 3180 | 5.8 / 4.3 / 3183 | 5.9 / 4.5 / 2996 | h/model_* |
| loop | 56.0 / 33.3 / 8442 | 37.7 / 15.4 / 7267 | not run | 70 / 35.2 / 4876 | 54 / 26.6 / 4272 | not run | h/loop_tt, h/loop_ss |
| deadzone (unchanged) | 12.5 / 19.6 / 7429 | 6.9 / 6.8 / 6514 | 7.9 / 7.8 / 6514 | same | same | same | before/deadzone_* |
| pump | 39.2 / 58.7 / 1426 | 24.3 / 24.0 / 400 | not run | 5.2 / 5.4 / 1426 | 4.7 / 5.0 / 1426 | 5.3 / 5.5 / 400 | h/pump_* |
| bias, outbuf, pumptran, pumpstart (unchanged) | 4.6 together | 2.7 | 1.8 and more | same | same | same | before/* |
| flow (new, no corners) | | | | 7.3 / 7.6 / 1325 | | | h/flow_sim2 |

The loop's after runs ran beside more load than its before runs (its transistor runs took 1158 s
in h/loop_tt against 691 s in before/loop_tt), so its CPU-minutes do not compare; its stages
before the transistor runs went from 1307 s to 693-966 s, and its peak from about 7.5 to 4.3-4.9
GB. The loop at ff was not run on the new code inside the session.

**Still open** (pending key ci-time). The deadzone deck (13 extracted pumps, 6.5-7.4 GB a corner)
was not changed: one PFD and pump stepped through the offsets (alterparam and reset) took 361
CPU-s and 0.8 GB at tt with every row's verdict kept, but each offset on its own time grid
scattered the charges by 0.4-1.8 % at the default tolerances, and chgtol=1e-16 that smooths them
would cost about 16 CPU-minutes a corner (scratch runs, not kept). The loop's two transistor runs at 200 steps a cycle are untouched, and the loop and
model benches still hold 3-5 GB a corner. `.ci/run` therefore keeps its 32 GB swap file and runs
eight simulations at a time. The total after these changes is about 400-450 CPU-minutes, so the
60-minute target on 8 cores is at best reached with perfect packing; it was not shown.

**Run Y** (`.ci/run` on a clean clone of commit d825428, HOME unset, 8 cores, started
14:47 UTC; the session ended before it did, so its end is not recorded). The pump was extracted
in its first minute. The ring, deadzone, pump (129 runs, the cut sample runs), bias, outbuf,
flow and logic benches were done, and div at tt and ss, by 20 minutes in. The loop bench's three
corners started 16-20 minutes in and were still in their fits and settling runs at 32 minutes,
before their two transistor runs. At about 12 minutes, with the three deadzone corners running
together, the machine's used memory peaked at 25 145 MB (RAM and swap together, from .ci/run's
own sampler); 1.3 GB of it was in the swap file. The figures read from its finished runs' logs
equal the h/* runs above (range_low 417.4 / 344.5 / 490.7 MHz, dead_zone 0.884 / 0.601 / 0.859,
select_margin 224.0 / 102.4 ps at tt / ss). By these times the whole run should end near 75-90
minutes, inside CI's two hours and outside its 60-minute target.

## History

- Run V: `.ci/run` on a clean clone of commit 63d8aec, seven simulations at a time on the swap
  file, 138 minutes (spec check 6316 s, faults 1595 s).
- Run T: `.ci/run` on commit 321b6b6, five at a time, 158 minutes (spec 6401 s, faults 2660 s).
- Run W: `.ci/run` on commit b86ac01 (the two-run loop bench), nine at a time: spec check 6007 s,
  stopped in its faults at 125 minutes.
- Run X: `.ci/run` on commit d274f9e (KLU in the pfd, deadzone, div and model decks), nine at a
  time: spec check 6190 s, faults 662 s, 7266 s in all.
- Run R: `.ci/run` on commit fdb81f7; the machine was shut down during its pump.toml run.
- Run F: `.ci/run` on commit e80b35b; the deadzone runs were killed at every corner when eight
  simulations at once ran the machine out of memory (ci-out-of-memory.md).
- Run C: `.ci/run` on commit edabccf (the pump's schematic), 99 minutes 55 s.
- The landed main (bcc7807) on a clean clone with an empty HOME: 4845 s (spec 4154 s, faults
  497 s, pump.toml about 3 minutes), ten at a time on the swap file.

The earlier analysis, kept for its figures: ngspice 45 takes Sparse 1.3 unless a deck names KLU;
with KLU the pfd deck ran in about 0.6 of the time with its figures equal to seven digits, the
deadzone deck in 1188 s against 2004 s with charges within 0.3 %, and the model bench gained
little (runs k/*).
