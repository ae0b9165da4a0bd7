# CI time and memory

**Seen.** `.ci/run` on a clean clone of the landed main took 4845 s on 8 cores with a 32 GB swap
file and ten simulations at a time; earlier runs took 138-158 minutes (History, below). The
sign-off cost about 650-700 CPU-minutes, the deadzone, model and loop benches each held 6.5-8.9
GB a corner, and the three deadzone corners alone filled the 23 GB machine. After the changes below,
`.ci/run` on a clean clone took 58 minutes with no swap file, at a peak of 15.0 GB (runs AA and AB),
and 52 minutes 29 s after the last three changes of the table (run AC); runs AE and AG, on the
same work, took 48 minutes 22 s and 49 minutes 52 s.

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

**Fix.** Each bench changed in a worktree of its own (the bench's own note names its runs):

| bench | change | note |
|---|---|---|
| div | starts from an operating point with the ring held at one edge and the counter in a set state, reltol 1e-3 as the loop bench, saves only what it reads, the REF calibration in two passes | div8-bench-operating-point.md |
| ring | the reduced PHY load (cells/phyload.spice, held equal by out_load_equiv), one bias copy, the stalled ring's high nodes pinned for the operating point, bypass on the 80 band points only | (bench comments) |
| offset, align | one bench, `inject`, tunes the ring once and runs both scenarios, two decks at a time; the tuning reads fewer levels | div8-sel-runt-early-ref-ss.md |
| pfd | two benches, pfd and pfdearly, each running its cases in turn on one PFD and pump; the EARLY fault runs pfdearly alone | (bench comments) |
| pump | a mismatch sample (the kit's MC_MM_SWITCH at 1) runs only the UP-alone and DN-alone operating points and prints mismatch_pct alone; nominal runs print every figure as before; every compared figure identical as printed | (bench comments, tests/test_pump_deck.py) |
| model, loop | the pump deck on one copy (alter and op), the charge deck on one copy moved from offset to offset, the flags deck saves only what it reads; the loop's band search in two rounds of three decks, the fits cut at their last read edge, at most three ngspice at once | loop-model-bench-cost.md |
| flow | new: the logic through the stock OpenROAD flow, about 7 CPU-minutes | flow.md |
| deadzone | one PFD and pump run offset by offset (alterparam and reset), with one held pump for Icp in the same deck, instead of eleven chains and two held pumps on one time grid | (bench comments) |
| pumpcharge (signoff/pump.toml) | the same: one pump run offset by offset | (bench comments) |
| model | the EARLY and WIDE copies (four each) as two decks side by side instead of one of eight | loop-model-bench-cost.md |
| loop | its decks at nice -5: it is the longest chain and starts eighth in the sign-off's order (the locked rows' order), so the other runs fill the cores it leaves | (loop.py) |
| CI | no swap file; the Makefile runs one simulation a core, at most eight, one for each 2.5 GB available, and runs signoff/pump.toml beside signoff/gavotte.toml on two more | (Makefile, .ci/run) |
| fault cp_mirror_quarter | caught by a new own row on the pump bench, pump_icp_nominal (the current at ICP code 3 from the bench's 20 uA reference, 25-35 uA; 27.9-30.5 uA in runs AC and AE, the row being new after run AA), instead of bandwidth_min on the model bench at three corners: 7.39 uA at tt with the patch (scratch run h/pump_fault_tt) | (signoff/gavotte.toml) |
| own rows | the inject bench's rows come first among the own rows, because signoff starts the benches in the order of their first row and the inject bench is the longest of those fed by own rows alone (in run AA it started 27 minutes in and ended last) | (signoff/gavotte.toml) |
| loop | the trim deck runs beside the wide fit, not after it (80 s off each corner's chain in run AA; at tt the same figures as run h/loop_tt, DJ 2.826 ps and gain agreement 17.39 %, in 1419 s and 59 CPU-minutes beside four other decks, run c/loop_tt); the decks' priority is set after they start rather than in a preexec_fn, which is unsafe beside the bench's threads | (loop.py) |

**Result, a corner** (extracted pump, schematic blocks; CPU-minutes, wall minutes, peak MB; one bench at one corner with
the run's process tree sampled every 2 s, beside other runs, so wall times include load. Peaks of the
before runs at tt count the signoff process's threads, about 0.9 GB too much; ss and ff do not).

| bench | before tt | before ss | before ff | after tt | after ss | after ff | runs after |
|---|---|---|---|---|---|---|---|
| ring | 19.8 / 27.0 / 2153 | 10.1 / 9.9 / 1306 | 26.5 / 26.1 / 1306 | 8.1 / 8.0 / 850 | 6.9 / 7.1 / 850 | 12.1 / 12.1 / 850 | h/ring2_* |
| div | 32.4 / 43.8 / 3155 | 14.7 / 14.5 / 1916 | 24.1 / 23.8 / 2783 | 6.7 / 6.6 / 1620 | 7.2 / 8.3 / 1621 | 10.5 / 11.6 / 1623 | h/div5_* |
| offset + align | 23.1 / 16.6 / 2109 | 13.3 / 7.0 / 1260 | 20.3 / 10.5 / 1262 | 12.7 / 8.9 / 1510 | 13.2 / 9.2 / 1509 | 14.3 / 8.9 / 1505 | h/inject_final_* |
| pfd (+ pfdearly after) | 8.4 / 8.4 / 4240 | 5.0 / 5.0 / 3324 | 6.1 / 6.0 / 3324 | 2.8 / 2.9 / 2 x 740 | 3.0 / 4.1 / 2 x 740 | 3.1 / 3.2 / 2 x 740 | h/pfd1_*, h/pfdearly1_* |
| model | 10.2 / 11.8 / 8853 | 7.4 / 4.8 / 7773 | 12.1 / 7.9 / 7779 | 7.4 / 4.0 / 3173 | 6.9 / 3.8 / 3163 | 8.3 / 5.1 / 3143 | h/model2_* (h/model_*, one flags deck: 5.6-5.9 CPU-minutes, 4.2-4.5 minutes) |
| loop | 56.0 / 33.3 / 8442 | 37.7 / 15.4 / 7267 | not run | 70 / 35.2 / 4876 | 54 / 26.6 / 4272 | 52.2 / 22.0 / 3257 | h/loop_tt, h/loop_ss, h/loop_ff |
| deadzone | 12.5 / 19.6 / 7429 | 6.9 / 6.8 / 6514 | 7.9 / 7.8 / 6514 | 3.8 / 3.8 / 926 | 3.2 / 3.3 / 925 | 3.9 / 3.9 / 926 | h/dz_* |
| pumpcharge (pump.toml) | 3.8 / 8.1 / 3587 | 3.3 / 3.2 / 3587 | 3.1 / 3.1 / 3587 | 2.2 / 6.5 / 660 | 1.7 / 1.7 / 655 | 1.7 / 1.7 / 655 | h/pc_* (before: h/pc_*_before, the deck of eleven copies, on the same cells) |
| pump | 39.2 / 58.7 / 1426 | 24.3 / 24.0 / 400 | not run | 5.2 / 5.4 / 1426 | 4.7 / 5.0 / 1426 | 5.3 / 5.5 / 400 | h/pump_* |
| bias, outbuf, pumptran, pumpstart (unchanged) | 4.6 together | 2.7 | 1.8 and more | same | same | same | before/* |
| flow (new, no corners) | | | | 7.3 / 7.6 / 1325 | | | h/flow_sim2 |

The loop's after runs ran beside more load than its before runs (its transistor runs took 1158 s
in h/loop_tt against 691 s in before/loop_tt), so its CPU-minutes do not compare; its stages
before the transistor runs went from 1307 s to 693-966 s, and its peak from about 7.5 to 4.3-4.9
GB. The loop at ff, run alone on the new code (run h/loop_ff), gave the figures of runs t4:
DJ 5.224 ps, power 6.2256 mW, model agreement 6.02 %, gain agreement 19.07 % (19.02 % in t4).
The pump-charge deck's tt runs ran beside run Y2's last minutes, so their wall times are long;
their CPU-minutes compare. The model's two flags decks take about 1 CPU-minute more than one
deck of eight, for about 2 minutes less wall at each corner (in runs up to AB the fault
cp_mirror_quarter ran the model bench at three corners after the spec check; from run AC on it
runs the pump bench's nominal runs).

**Runs Y2, AA, AB, AC, AE, AF and AG.** `.ci/run` on clean clones, HOME unset, 8 cores, no swap file (the
machine's 23.5 GB of RAM only), each alone on the machine:

| run | commit | start - end (UTC) | wall | spec check | faults | pump.toml | peak used memory | CPU (user) |
|---|---|---|---|---|---|---|---|---|
| Y2 | f8fa388 (one-pump deadzone deck, no swap, eight at a time) | 16:58:38 - 18:06:43 | 68 min 5 s | 3247 s | 636 s | 186 s, after | 17 902 MB | 407 min |
| AA | 27bec42 (also: one-pump pumpcharge deck, split flags deck, loop at nice -5, pump.toml beside) | 18:26:01 - 19:24:10 | 58 min 9 s | 3050 s | 428 s | 326 s, beside | 14 955 MB | 394 min |
| AB | 36d62a6 (the same code as AA; later commits notes and one docstring), clone in a fresh temporary folder | 20:05:46 - 21:03:26 | 57 min 40 s | 3002 s | 449 s | 257 s, beside | 14 579 MB | 391 min |
| AC | 2e8ab54 (also: the mirror fault on pump_icp_nominal, the inject rows first, the trim deck beside the wide fit) | 23:59:21 - 00:51:50 | 52 min 29 s | 3019 s | 118 s | 269 s, beside | 14 544 MB | 376 min |
| AE | 5acc01b (the work of AC; loop.py keeps ngspice's exit code from `proc.wait()`, comments), clone in a fresh temporary folder, on a freshly started machine | 02:07:54 - 02:56:16 (25 December) | 48 min 22 s | 2760 s | 129 s | 212 s, beside | 14 530 MB | 339 min |
| AF | 57e1fa9 (the work of AE; later commits notes) | 03:08:35 - 04:06:29 (25 December) | 57 min 55 s | 3317 s, failed | 145 s | 299 s, beside | 14 495 MB | 422 min |
| AG | f79b5c7 (the work of AE; the div and flow time-outs 90 and 60 minutes) | 04:09:01 - 04:58:52 (25 December) | 49 min 52 s | 2886 s | 95 s | 264 s, beside | 14 562 MB | 359 min |
| BB | be3786d (the crossings' rows, the bias and PFD of the crossings, the mirror fault on bandwidth_min, the model's five-level ring table) | 14:28:56 - 15:34:31 (25 December) | 65 min 35 s | 3462 s | 461 s | 441 s, beside | 17 821 MB | 457 min |
| CA | dabfba8 (the kit's cells as laid out; failed) | 07:00:33 - 09:43:05 (26 December) | 162 min 32 s | 8111 s | 1613 s | 768 s spec, 774 s DRC, beside | 14 710 MB | 1060 min |
| CB | f98fb0f (CA's cells; the cuts of the afternoon session, below) | 15:58:21 - 17:45:35 (26 December) | 107 min 14 s | 5968 s | 448 s | 623 s spec, 429 s DRC, beside | 14 777 MB | 773 min |
| CD | 1055ecf (CB's cells and benches; the model's charge and ring decks side by side, inject three decks at a time, the flow at nice -5) | 03:12:58 - 04:57:59 (27 December) | 105 min 1 s | 5889 s | 394 s | beside | 14 031 MB | 778 min |
| CE | 8b7bbb5 (the PFD's input gates' window term held past WIN's fall, pfd case S, the fault pfd_window_term_unheld; failed: the ring bench read no value, loop_gain_agreement at ff off the pending list) | 15:38:26 - 17:24:42 (27 December) | 106 min 16 s | 5512 s | 847 s | beside | 13 754 MB | 740 min |

Peak used memory is .ci/run's own sampler (total less available, every 5 s); a 10 s sampler
beside run AA read its peak, 14.5 GB, 14 minutes in, with the three model corners, three div
corners, the ring at ff and the loop's wide fit at tt running. Runs Y2 to AE passed (SIGNOFF OPEN
on gavotte, every failed row on the pending list; SIGNOFF PASS on pump). Run AF failed: the div
bench at ff met its 40-minute time-out in its last run (32 minutes in run AE), so its eleven rows
read no value at ff (doc/notes/ci-div-timeout-ff.md); the div and flow time-outs are now set from
the wall times in CI, and run AG passed with every figure equal to run AE's (the div bench at ff
took 34 minutes, the flow 21). Run AB's clone sat in
a temporary folder with no ../shared beside it, so signoff's lock check read not applicable
there, and in run AE's; it passed in runs Y2, AA and AC. The landing of commit cc17c5a (the code of runs AA and AB)
passed CI in 3727 s on the machine that lands submissions, 1.07 times run AA's time here.

What set their length: in run Y2 the loop bench's corners started 7, 10 and 12 minutes in and
ran beside up to eleven other simulations (load 13-15 on 8 cores); the ff corner took about 42
minutes and ran alone with its two transistor runs for its last minutes, and the fault cp_mirror_quarter then ran the model bench
at tt and ss together and at ff after them (10.5 minutes). In run AA the loop's decks ran at
nice -5: its ff corner started 15 minutes in and ended 47 minutes in, the spec check 4 minutes
after it, and the faults took 7 minutes with the faster model bench. With about 395
CPU-minutes of work on 8 cores, 50 minutes is the least a run can take as the benches stand;
the loop bench's transistor runs (two of about 16 CPU-minutes a corner) are a quarter of it.
In run AC the faults took 118 s: the mirror fault reran nine nominal pump runs instead of the
model bench at three corners. The inject bench started 16 minutes in instead of 27, but its ff
corner still waited for a free slot until 28 minutes in (the ring at ff, the div at ff and
the flow ended then) and ended last, at 50 minutes; the loop at ff started 15 minutes in and
ended at 47. The load average read 13.4 at 19 minutes in. With 376 CPU-minutes on 8 cores,
the spec check's floor is about 47 minutes. Run AE did the same work: its 273 figures equal
run AC's as doc/notes/ci-rows.md gives them. It used 339 CPU-minutes against 376, on a machine
started 2 minutes before it; the cause of that difference was not traced.

**Run CA** (the kit's standard cells as laid out). `.ci/run` on a clean clone of dabfba8 beside
../shared, HOME unset, 8 cores, no swap file, alone on the machine except for two scratch div
benches (from 08:49 to 09:19) and two scratch ring decks (09:25 to 09:40): started 07:00:33,
ended 09:43:05 UTC on 26 December (162 minutes 32 s), spec check 8111 s, faults 1613 s,
signoff/pump.toml beside (spec 768 s, DRC 774 s, SIGNOFF PASS), peak 14 710 MB used, 1060
CPU-minutes (user) and 7 (system). It failed: the ring bench at ff met its 90-minute time-out,
so five ring rows read no value at ff, and model_agreement and loop_gain_agreement missed at ff
(doc/notes/pfd-late-ref-ff-self-hold.md); every other failed row was on the pending list.

Wall minutes of each bench and corner in run CA (first to last file of its run folder):

| bench | tt | ss | ff | crossings |
|---|---|---|---|---|
| ring | 19.7 | 18.9 | 88.8, stopped | |
| div | 24.7 | 43.8 | 76.0 | |
| loop | 59.7 | 56.6 | 67.8 | |
| inject | 52.4 | 35.3 | 41.1 | |
| model | 21.9 | 20.5 | 38.5 | 15.3 (ss, -40 C), 14.2 (ff, 105 C, 1.71 V) |
| deadzone | 11.3 | 11.7 | 15.6 | 15.5, 16.1 |
| flow | 43.5 (once) | | | |
| pumpstart, pumptran | 9.5, 7.6 | 8.2, 6.4 | 8.7, 6.8 | |
| pfd, pfdearly | 5.9, 4.7 | 5.2, 4.4 | 5.9, 4.8 | |
| outbuf, logic | 1.3, 2.3 | 1.3 | 1.7 | |

Side by side on the same host during run CA, the div bench at tt of the tree before this change
(411179e, the kit's plain netlists) took 21.1 CPU-minutes and 27.4 minutes, and that of dabfba8
23.0 CPU-minutes and 29.9 minutes with its one more scenario. An earlier version of this note
read a host 2.85 times slower from the old bench's recorded 7.4 CPU-minutes (run h/div6_tt);
that figure predates commit f5487aa, which added the div bench's restart-window and REF-offset
scenarios, so it does not compare, and no host factor is established (see "Session of 26
December, afternoon" below). In a scratch copy of the ring deck at
ff (rop/g and rop/gp) an 8 ns transient took 52.9 s with the cells as laid out and 59.3 s with
the plain netlists, and the operating point the same, about 38 s a point; every one of the ring
bench's 88 operating points needs gmin stepping, which at ff took about a minute each in run CA.
Pinning the W flop and the PFD's self-holding gates for the operating point (scratch decks rop/d
and rop/f) kept it from falling back to true gmin stepping but did not shorten it, so the bench
is unchanged for them. The time-outs of the ring, div and model benches are now 150, 120 and 75
minutes (the ring's ff corner took over 90, the div's 76 and the model's 38.5 in run CA); no CI
run has been made with them. Run alone, the ring bench at ff took 46.9 CPU-minutes (run RF1)
and read no ring row there (doc/notes/ring-bypass-ff.md); without device bypass it took 22.1 and
22.4 CPU-minutes at tt and ss (runs RT, RS), and 55.1 at ff (run RF3, beside two acquire runs).

**Row figures** (every bench on the extracted pump and the other blocks' schematics; the
model's rows from the sampled model). doc/notes/ci-rows.md gives each row at each corner before (runs before/*,
`signoff sim` on the untouched tree bcc7807; the logic, flow and the loop at ff were not run
there) and after (run AC, whose figures equal runs AA's and Y2's; run AC adds the row
pump_icp_nominal, 27.90-30.51 uA). Every row met before is met after,
except offset_edges at ss: 0 before, 1 after. The inject bench's single tuning leaves the ring
0.16 % slow at ss where the offset bench's left it 0.35 % fast, and the REF edge 0.3 periods
early then meets the select gate's race (doc/notes/div8-sel-runt-early-ref-ss.md: REFO rises 82 ps
after PG falls and the SEL gate does not regenerate); the runt is
the circuit's, and the row is on the pending list with three attempts at a regenerative
select gate, none kept (the same note). div_early_ref_edges, missed at
every corner before, is met after (the div bench's start). Figures that moved by more than
their bench's resolution:
- dead_zone 0.884 -> 0.868 at tt and 0.859 -> 0.819 at ff, deadzone_early_vs_zero -7.86 ->
  -8.03 ps at ff: each offset now has its own time grid; the charges moved by at most 0.002 fC
  (0.07 ps of Icp), and the ff zero crossing lies beyond +5 ps, where it is extended from the
  end step, which magnifies the move;
- select_margin 96.7 -> 102.4 ps at ss and 211.3 -> 294.2 ps at ff: the div bench reads the
  windows after an injection that met FB, not the one after its start-up (the bench now reads
  that window again, and select_margin is pending: design note "div8: select margin with REF
  either side of FB");
- pfd_late_dn_spread -0.13 -> -0.87 ps at tt, 5.49 -> -0.48 ps at ff (limit ±20 ps): the two
  late cases now run in turn on one PFD and pump, each from its own operating point;
- div_b_minus_a, div_fall_after_fb, div_late_win_close by 1-13 ps, and offset_late_pump at tt
  1099.2 -> 1086.5 ps: the div bench's operating-point start and the inject bench's tuning;
- bandwidth_min and _max by 0.5-0.7 % at ss and ff: the model's charge deck on one copy.

**The crossings' rows (runs BA and BB).** The rows at the two crossings, the bias block's rows
over temperature and supply, and the pump mirror's fault back on a model row add these runs to
every CI run (CPU-minutes estimated from the per-bench table above, which timed each bench alone):

| added | runs | CPU-minutes |
|---|---|---|
| dead_zone_cold, dead_zone_hot_low | deadzone at ss, -40 °C and at ff, 105 °C, 1.71 V | about 7 |
| the model's rows and the hold cover at the two crossings | model at the same two conditions | about 15 |
| bias_iref_range, bias_vhold_*_range | bias at -40 / 105 °C and 1.71 / 1.89 V, 12 runs | under 1 each (not timed alone) |
| cp_mirror_quarter on bandwidth_min | the model at tt, ss and ff with the patch, in place of nine nominal pump runs | about 20 more |
| the model's ring table at five levels | four more ring points in each of eight model runs | about 2 |

The hold cover at the crossings reads the model's ring table rather than the ring bench, which
kept two ring runs of 7-12 CPU-minutes out (the ring bench's figure at both crossings, 1, equals
the model's in run BA). Nothing else was cut, so the sign-off costs about 50 CPU-minutes more
than in runs AE and AG. Run BA (`make signoff` on the work tree of commit 5f30338, beside a niced
`make crossings` and a review's scratch decks) used 498 CPU-minutes by a 2 s sample of its process
tree, in 104 minutes; it does not compare with a run alone. Run X1 (`make crossings` on commit
f301665, four slots) used 246 CPU-minutes.

**Run BB** (`.ci/run` on a clean clone of commit be3786d, HOME unset, alone on the 8-core
machine with no swap file) ran from 14:28:56 to 15:34:31 UTC on 25 December, 65 minutes 35 s:
spec check 3462 s, faults 461 s, pump.toml beside them (DRC 441 s, its spec 438 s), peak used
memory 17 821 MB, CPU 460 minutes (456.7 user, 3.6 system) against 339-422 in runs AE to AG. It
passed (SIGNOFF OPEN on gavotte with every miss on the pending list, SIGNOFF PASS on pump, the
four faults caught), but it is over the hour. The added runs explain the CPU; the wall also
grew because the crossings' rows come last in signoff/gavotte.toml, so their deadzone and model
runs started after the loop's corners and the faults waited for them. Its 460 CPU-minutes would take
close to four hours on 2 cores, about twice the two hours that CI allows, so CI does not land on
a 2-core machine as it stands.

**Still open** (pending key ci-time). The specification aims at 30 minutes; run AC took 52,
runs AE and AG 48 and 50, run CB (the kit's cells as laid out) 107.
What is left to cut is the loop bench's work: its two transistor runs repeat the same ten
periods before the phase step, and the stepped run cannot take a coarser step than the held
one (doc/notes/loop-model-bench-cost.md). Splitting the model's charge deck in two, like its
flags deck, took the model bench at tt from 242 to 169 s (scratch run h/model3_tt, 3.7 GB); it
is not in this state: with the mirror fault on the pump bench, the model bench no longer runs
after the spec check, and its corners end well before the loop's.

**Run Y** (`.ci/run` on a clean clone of commit d825428, with the swap file; the session ended
before it did). At about 12 minutes, with the three deadzone corners of thirteen pumps running
together, the machine's used memory peaked at 25 145 MB of RAM and swap.

**Session of 26 December, afternoon: where the CPU goes, and three cuts.** The landing of
commit cdb7565 did not finish within the 7200 s that CI allows. Each bench at one corner, `signoff
sim signoff/gavotte.toml BENCH --corner c -j 1` on a work tree of cdb7565 (runs new_*) or
411179e (runs old_*), up to ten at once on the 8-core machine; CPU-minutes (user) of the
whole command by /usr/bin/time. `signoff sim` runs every `at` condition of a bench's rows at the
corner named, so the model and deadzone figures hold three conditions each.

| bench | cdb7565, tt | 411179e, tt |
|---|---|---|
| loop | 120.7 (band search 11, hold levels 3, trim 3, lock-voltage fits 27, settling run 10, the model's characterisation 10, transistor runs 2 x 28) | |
| inject | 29.7 | 27.5 |
| div | 21.1 | 21.1 (run CA's host, side by side) |
| ring | 19.8 | 11.8 (with device bypass) |
| model, three conditions | 51.3 (flags 4.0 and 4.3, charge 5.9, ring 2.0, window 1.4 a condition at tt) | 40.6 |
| deadzone, three conditions | 35.6 | |
| pumpstart, pumptran | 4.3, 2.7 | |

The loop bench is about a third of the sign-off. Three cuts, each read against the run before it:
- Operating points (doc/notes/ring-op-nodeset.md): every operating point of the ring bench and of
  the loop's decks of the whole MDLL took dynamic gmin stepping on the cells as laid out. A
  .nodeset of the stalled state takes the ring bench at ff from 55.1 to 22.7 CPU-minutes (run
  RF3 against ns_ring_ff) and at tt from 19.8 to 19.2 (new_ring, ns_ring_tt), every ring row
  within the start drift the bench already reads (range_low 489.83 -> 489.60 MHz at ff, 417.27 ->
  416.96 MHz at tt; range_high, band_overlap and hold_cover unchanged, ring_ref_shift 0.0649 ->
  0.0646 % at ff, ring_tap_diff -0.791 ps at ff and 0.509 ps at tt as before); the loop solves
  the MDLL's operating point once a corner and its other sixteen decks start from it.
- The loop's wide lock-voltage fit: two decks 30 mV either side of the hold levels' estimate
  (a line) instead of three (a parabola); the narrow fit that follows reads the root as before
  (0.8412 V at tt in both runs).
- The model's EARLY and WIDE decks take a 10 ps largest step instead of 2 ps: about 60-73
  CPU-seconds a deck against 240-340 s (scratch copies of the flags and flags_wide decks at tt,
  ff, the fast-hot and the slow-cold conditions, runs fl, fl2, fl3), with every EARLY and WIDE
  read the same and DN's width near zero offset 0.5-1.4 ps longer (663.4 -> 664.2 ps at tt).
- The mirror fault judges bandwidth_min at the fast-hot crossing (bandwidth_min_hot_low), one
  model run, instead of bandwidth_min at three corners after the spec check: 0.714 MHz with the
  patch against 2.986 MHz without (runs fault_model_ffhot and CA).

Run CB (`.ci/run` on a clean clone of f98fb0f beside ../shared, HOME unset, alone on the
machine) passed in 107 minutes 14 s and 773 CPU-minutes (user), against 162 minutes 32 s and
1060 in run CA: the spec check took 5968 s, the faults 448 s (1613 s in CA), signoff/pump.toml
beside them SIGNOFF PASS. Its figures equal run CA's except the ring rows (now read at ff too;
at tt and ss within the start drift, e.g. range_low 417.34 -> 416.96 MHz at tt), dj_injected
(4.854 / 19.646 / 5.190 -> 4.794 / 19.624 / 5.191 ps) and model_agreement (4.03 -> 4.02 % at
tt, 141.67 -> 141.62 % at ff), which moved with the loop's start point (read from the benches'
printed figures of both runs; schematic blocks, extracted pump; model_agreement against the model). The deadzone run at ff, 105 C, 1.71 V was the last of the spec
check, nearly alone for its last 15 minutes, because the crossings' rows came last in
signoff/gavotte.toml; the next commit queues them after the inject rows (not run through a
whole CI).

What is left to cut, by the per-bench table: the loop's two transistor runs (2 x 28
CPU-minutes at tt, 200 steps a ring cycle over 20 reference periods each, identical through
compared edge 10), the deadzone bench at reltol 1e-6 (about 12 CPU-minutes a condition, five
conditions), the div bench (21 at tt; its ff corner spends most of its time in transients of
60-140 s a scenario, scratch run divff), and the inject bench (30 at tt, two decks at a time).

**Run CC** (`.ci/run` on a clean clone of 6c5742d beside ../shared, HOME unset, started at
21:47:52 UTC on 26 December; a one-core scratch deck ran beside it at nice 19 from 22:00).
The spec check took 7991 s, against 5968 s in run CB, and failed: loop_trim_reach_high at ff read
2 against 4, a row not on the pending list. That commit's cell change, the delay line's stall
keeper, was reverted (doc/notes/div8-align-release-lost-edge.md). The run ended at 00:13:29 UTC
(145 minutes 37 s; faults 716 s, 3 of 3; signoff/pump.toml SIGNOFF PASS), at a peak of 13 925 MB
used, with 977 CPU-minutes (user) against 773 in run CB. About 15 of them were the scratch deck's.
In this run inject at ff and the crossings' deadzone and model decks waited for slots until
23:24-23:42 (first file of each run folder; run CB's folders were not kept to compare), and the model at ff, 105 C, 1.71 V ran last. The reason
for the 38 minutes and about 190 CPU-minutes more than run CB is not traced: this run and run CB differ in the queue
(the crossings' rows after the inject rows, commit 9ac9ae9) and in the keeper. The landing of
commit cd11422, which has that queue, passed CI in 6864 s on the landing machine.

**Session of 27 December: cuts that leave every figure as it was.** The landing of 1d75463,
whose cells and benches are cd11422's (landed in 6864 s), did not finish within 7200 s. In run CC
the spec check was busy on every core until its last minutes; the faults then took 716 s with
most cores idle, the cp_mirror_quarter fault's model run (715 s) being the longest. Changes:
- The model's charge deck in two decks side by side (model/characterise.py, CHARGE_DECKS): the
  offsets' runs are independent, each from its own operating point, so splitting them moves no
  figure. Scratch copies of run CC's charge deck at tt, split in three, printed every charge
  and both widths to the same digits as the one deck. The ring points likewise in two decks
  (RING_DECKS): scratch copies of run CC's ring deck at tt, split in two, gave the same PH0
  periods at every point, to the 1 Hz printed. In the loop bench the same functions serve the
  model comparison beside the transistor run. Run MS (`signoff sim signoff/gavotte.toml model
  --corner tt` on this change, alone on the machine, its three conditions side by side) took
  504 s and 40.6 CPU-minutes; its ring table, window, charges, filter and loop figures equal run
  CA's at tt (bw_min 3.0316 MHz, bw_max 4.5145 MHz, lock time 0.0667 us); window_close_s reads
  278.2 ps against 279.0 ps in run CA, from the flags decks' 10 ps step of f98fb0f, as in run
  CB. In run MS the charge decks took 181 and 209 s where one deck took about 310 s alone (a
  scratch run of one offset: 34 s); the ring decks 66 and 81 s.
- The inject bench runs its reduced set three decks at a time (two before): its ff corner ran
  last in run CC (96 to 133 minutes), with its two 800 MHz decks after the two 640 MHz ones.
  The decks are independent, so no figure moves; one more deck (about 0.7 GB) at a time.
- The flow runs at the loop's priority (nice -5, as root): in run CC its 7 CPU-minutes held
  one of the sign-off's slots for 52 minutes beside the loop's decks.
None of these cuts CPU; they shorten the chains that ran last (the faults' model run, the
crossings' model runs, inject at ff) and free a slot. Run CD (`.ci/run` on a clean clone of
1055ecf beside ../shared, HOME unset, alone on the machine) passed in 105 minutes 1 s (spec
check 5889 s, faults 394 s, peak 14 031 MB) with 778 CPU-minutes (user) and 6 (system), and
each of the README table's 56 figures that name a row of its values.csv equal, at the
printed digits, to the table's (runs CA and CB; dj_injected 4.794 /
19.624 / 5.191 ps, model_agreement 4.02 / 4.35 / 141.62 %, loop_gain_agreement 17.42 / 4.82 /
46.41 %, loop_trim_reach_high 12 / 17 / 5, dead_zone 0.854 / 0.850 / 0.841; the schematic
blocks with the kit's cells as laid out and the extracted pump, the model's rows from the model). Its benches ran
earlier than in run CC (the ring's corners ended at 17-21 minutes against 26-32, the loop's
started at 21, 24 and 30 against 32, 39 and 51, the flow took 18 minutes against 52, inject
ran from 40-54 to 79-83 minutes); the ring bench did not change, so part of that is the host.
At 778 CPU-minutes on 8 cores the run was busy on 93 % of its core-minutes: the wall follows
the CPU, and a run within the hour needs the CPU cut by about 45 %. The landing machine took
1.07 times run AA's time and 6864 s for CB's commit; at that ratio run CD's work needs about
6740 s there, inside the 7200 s only by the margin the landing of 1d75463 did not have.

Tried and not kept this session:
- The loop's held and stepped transistor runs as one run (held to compared edge 20 for DJ,
  the step at edge 21, eight edges after it, the response read against the held span's mean):
  28 periods against 2 x 20, about 17 CPU-minutes less a corner, but one 28-period deck in the
  loop's chain instead of two 20-period decks side by side; in run CC the loop at ff ran from
  51 to 119 minutes, so the longer chain would have ended near the spec check's end. Stopped
  before its validation runs ended (runs loop_* on that tree, killed); no figure from it.
- The deadzone deck's held pump (for Icp) removed from the chain's eleven runs: a scratch copy
  of run CC's deck at tt without it took 446 s against 744 s with it (runs dz/v2 and dz/run,
  alone), every charge within 0.16 aC of run CC's, but gain_ratio moved from 0.854 to 0.870
  (with run CC's Icp, 29.33 uA) as the chain's time grid changed. Taking the held pump
  out between runs needs a .if on a parameter, and any .if in the deck made ngspice evaluate
  the kit's parameters before the files that define them (45 "Undefined parameter" errors,
  scratch decks p_if, p_sub); not taken. reltol 1e-5 in place of 1e-6 took 684 s and moved
  gain_ratio to 0.879 and zero_ps to 1.88 ps (1.94 ps; run dz/v1): not taken.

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
- Run Y: `.ci/run` on commit d825428 with the swap file, eight at a time; not timed to its end
  (above). The landing of commit a4390be passed CI in 4079 s.
- Runs Y2, AA, AB, AC, AE, AF and AG: above.

The earlier analysis, kept for its figures: ngspice 45 takes Sparse 1.3 unless a deck names KLU;
with KLU the pfd deck ran in about 0.6 of the time with its figures equal to seven digits, the
deadzone deck in 1188 s against 2004 s with charges within 0.3 %, and the model bench gained
little (runs k/*).

**Session of 27 December, evening: run CE.** `.ci/run` on a clean clone of 8b7bbb5 beside
../shared (HOME unset, alone on the machine but for two scratch pfd runs in its first 8 minutes)
took 106 minutes 16 s (spec check 5512 s, faults 847 s), 740 CPU-minutes user and 5 system, at
a peak of 13 754 MB, and failed (exit 2, SIGNOFF FAIL on gavotte, SIGNOFF PASS on pump). Two
causes, both mended after it and neither rerun in a whole CI:
- The ring bench read no value at any corner: its committed nodeset (benches/ring_nodeset.spice)
  still named the PFD's former input gates' inner nodes, and ngspice stops on such an entry
  (doc/notes/ring-op-nodeset.md). Regenerated; the ring bench on it at tt and ss (runs w8tt and w8ss,
  17 min 55 s and 17 min 0 s) reads run CB's figures within their last digit, and at ff (run w9, 24 min 25 s) as well. The ring's work (about 60 CPU-minutes
  over the three corners in runs CB to CD) is missing from run CE's CPU, so its 740 CPU-minutes
  do not compare with run CD's 778.
- loop_gain_agreement read 22.21 % at ff and was not on the pending list (it is now).
The pfd bench's case S added 50 ns to each corner's deck: 4 min 19 s of CPU at ff alone (run
w0, with it) against 4 min 36 s for the bench without it beside two loop runs (run w00), so the
case's cost is within what the host's load moves; about 1.3 CPU-minutes a corner by the deck's
length. The fault pfd_window_term_unheld passed in run CE (the pfd bench at tt, ss and ff with
the patch) but took 846 s where the next longest fault took 511 s, so it set
the faults' wall; it is not kept, for the landing's margin (the last landing, of 8a143ad, took 6712 s).

