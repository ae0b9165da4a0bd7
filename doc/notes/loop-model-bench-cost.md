# Loop and model benches: decks in sequence, decks that held many copies

**Seen.** The loop bench is the check's longest run. At tt it took 2113 s on a machine loaded
to about 9 (run h/loop_tt, on the changes below before the last two): 150 s of band search,
68 s of hold-level decks, 430 s for the wide lock-voltage fit, 76 s of trim preset, 230 s for
the settling run beside the narrow fit, and 1158 s for the two transistor runs. Before the
changes the band search ran four decks in sequence (about 70 s each) and the hold stage three.
The model's characterisation held up to 8.9 GB at tt (run before/model_tt): its pump deck ran
22 extracted pumps in two halves of 3 GB each, and its charge deck three decks of three copies
side by side, about 1.8 GB each. Beside the two transistor runs, the loop bench's own model
parameters ran those three charge decks too, so the bench ran five ngspice at once.

**Cause.** Every deck of the whole MDLL pays an operating point with gmin stepping and about
60 ms a time point beside other runs, so the number of decks in sequence sets the bench's wall
time before its transistor runs. An extracted pump holds every finger as a device with its own
model copy (about 0.27 GB), so a deck's memory grows with its copies.

**Fix.**

| deck | before | now |
|---|---|---|
| band search | four decks in sequence, one a SAR decision | two rounds of three decks side by side, each holding every deck the next two decisions can need (bands 4, 8, 12, then the three above those bits); the decisions are the SAR's own |
| hold levels | three decks | the level that the search ran already is taken from it (the same deck) |
| lock-voltage fits | seven reference periods | end 2 ns after the last edge read (edge 6), the same steps up to there |
| trim preset, filter | a fourth and fifth ngspice beside the wide fit | after the last wide-fit deck, in its thread |
| pump currents | 22 pumps in two halves | one pump, its pins on sources, the 22 cases by `alter` and `op` |
| charge per comparison | three decks of three copies side by side | one copy, moved from offset to offset by `alterparam` and `reset` |
| EARLY and WIDE flags | every node of eight PFD copies kept, 2.5 GB (run h/model_ss) | only the nodes read are kept |

The transistor runs, the settling run and their start are unchanged, and the held run keeps
200 steps a ring cycle. The stepped run was left at 200 steps as well, and a try at 100 showed
why. The stepped decks of runs h/loop_tt and h/loop_ss (extracted pump, schematic blocks) were rerun alone with their largest step
doubled (12.5 ps, 340-355 CPU-s each against about 1000 s at 200; scratch runs step100_tt and
step100_ss) and read against the same held runs. The response moved by 3-5 ps at every edge:
-95.7, 12.6, 16.9 ps against -100.4, 8.7, 13.8 ps at tt. The loop gain agreement went from
17.39 to 2.35 % at tt and from 1.80 to 9.08 % at ss. The response is the stepped run less the
held run, so the two runs must share their step: at different steps, the ring's numerical period
differs, and that difference builds up over the eight cycles between injections. DJ needs 200
steps in the held run, so both stay at 200.

A wide fit at 50 steps a cycle was tried and set aside. At ss its errors moved by about 25 ps
(24.8, -80.5 and -165.6 ps against -3.8, -101.8 and -188.4 ps at 100 steps), its root by 7.7 mV
(0.7673 V against 0.7596 V), and the narrow decks then had to extrapolate their root outside
their 10 mV span (runs h/loop_ss_wide50 and h/loop_ss). The wide decks took no less time.

**Result.**

| deck | before | now |
|---|---|---|
| pump currents, tt | 138 s, 3.2 GB (scratch run of the old deck) | 18 s, 0.5 GB, the same currents to six digits |
| charge per comparison, tt | 401 s in sequence, 1.8 GB a deck | 113 s, 0.8 GB, every charge within 0.002 fC |

Whole benches, `signoff sim signoff/gavotte.toml BENCH --corner c -j 1` alone on a machine
loaded to 8-11 by other runs:

| run | wall | CPU | peak memory | figures |
|---|---|---|---|---|
| loop, tt, before (run before/loop_tt, niced) | 1998 s, 1307 s of it before the transistor runs | 56 min | 8.4 GB | as below |
| loop, tt (run h/loop_tt, fits and charge decks as before) | 2113 s, 966 s of it before the transistor runs | 70 min | 4.9 GB | DJ 2.826 ps, power 5.475 mW, model agreement 3.81 %, gain agreement 17.39 %, as runs t4 |
| loop, ss, before (runs t4) | 1843 s | not recorded | not recorded | |
| loop, ss (run h/loop_ss) | 1593 s, 693 s of it before the transistor runs | 54 min | 4.3 GB | DJ 19.382 ps, power 5.000 mW, model agreement 4.73 %, gain agreement 1.80 %; lock voltages 0.7596 / 0.7600 V as runs t4 |
| model, tt, before (run before/model_tt) | 708 s | 10.2 min | 8.9 GB | bandwidth 2.6944-7.4153 MHz |
| model, tt (run h/model_tt) | 249 s | 5.6 min | 3.2 GB | bandwidth 2.6972-7.4246 MHz |
| model, ss (run h/model_ss) | 258 s | 5.8 min | 3.2 GB | bandwidth 2.6606-3.1457 MHz |
| model, ff (run h/model_ff, flags deck keeping only the nodes read) | 268 s | 5.9 min | 3.0 GB | bandwidth 4.9000-7.0245 MHz |

The transistor runs took 691 s in run before/loop_tt and 1158 s in run h/loop_tt, on the same
decks, so the load, not the bench, set those two runs' totals. The model bench's bandwidths moved by 0.1 % at tt with the charge copies on their own time
grid. The loop bench's transistor runs (about 900-1160 s each, side by side) now set most of its
wall time, and its peak memory comes from three decks of the whole MDLL at once (about 1 GB
each) with the Python and signoff processes beside them. The model bench still peaked at
3.0 GB at ff with the flags deck trimmed; which of its decks sets that peak has not been traced.
