# gavotte-mdll

An 800 MHz multiplying delay-locked loop (x8 of an 80-100 MHz reference) on SKY130 at 1.8 V
(±5 %), -40 to 105 °C, that clocks a wide stacked-memory PHY. Every eighth output cycle the
ring takes the reference edge instead of its own, so its phase is reset each reference period;
a phase detector and a buffered current-steering charge pump trim the ring's delay until the
two edges coincide. Whatever static offset the pump leaves lands on the injected cycle as
deterministic jitter, so the pump is the heart of the design: wide-swing cascode source and
sink with long-channel main devices, always on, complementary triode switches that steer each
current to the filter or to a unity-gain buffer holding the idle nodes at the control voltage,
and a 5-bit offset-trim DAC that a sign-sign loop sets from the detector's EARLY arbiter.

The seven analog blocks are hand-written transistor schematics with junction areas. The pump
is also drawn (`layout/cp.py`), and every gavotte bench and the loop bench's runs simulate its
C-only extraction in place of its schematic (see [The drawn pump](#the-drawn-pump)). The kit's
standard cells inside the PFD, the delay line and the select counter (their flops and gates)
are simulated as the kit has laid them out: `signoff` extracts each cell's layout with its
capacitances and junctions (`[library]` in signoff/gavotte.toml). At ss the kit's flops switch
markedly slower as laid out than from the kit's plain netlists (dfstp_2: 885 ps from clock to Q
into 30 fF at ss, against 612 ps; doc/notes/div8-window-after-natural-edge-ss.md). The logic (band search, ICP choice, lock detect,
trim, REF watchdog, registers) is SystemVerilog in `rtl/`, and a sampled z-domain model of the
loop in `model/` reads its parameters from the blocks at each corner. What is not met or not
built stands in `signoff/pending` (see [Open items](#open-items)).

## Block diagram

```
 REF ─► splitter ─► replica stage ─┬─────────── REFO ───────────────┐
  80-100 MHz       (as D4: VC, band, load)                          ▼
                                   │ REF leg ┌─────┐ ┌──┐┌──┐┌──┐┌──┐   pfd ◄── FBO·WIN
                                   └────────►│ MUX ├►│D1├┤D2├┤D3├┤D4├─┬─► FBO ─┐  (REFO·WIN)
                              FB leg ───────►└─────┘ └──┘└──┘└──┘└──┘ │        │
                                                ▲ BAND[3:0], VC        ├─► outbuf ─► CLK ─► PHY load
                                                │ SEL, SELB            └─► div8 ─► SEL, SELB, WIN, CKD, SLIP
  pfd ─ UP/UPB/DN/DNB ─► cp (buffered, trim DAC, ICP) ─ VCP ─► lf (C1 | R + C2) ─ VC ─► V-to-I ─► stages
  bias ─► IREF (pump), VBR (ring), VBBUF, VHOLD (0.61/0.86/1.06 V by HLEV)
  logic (CKD and REF domains) ◄─ EARLY, WIDE, SLIP, CKD ─► BAND, ICP, TRIM, HLEV, HOLD, INJ, ALIGN
```

| block | file | what it is |
|---|---|---|
| pfd | cells/pfd.spice | tri-state PFD of kit flops, released from reset a period ahead of each window, its clocks gated by WIN through a pass gate and self-holding gates whose window term a delayed copy of WIN holds past WIN's fall, so a REF edge that comes while WIN is high is compared; a comparison at the lock timing ends by its own reset, WIN's fall reaching the reset only through a stretcher; complementary aligned outputs; EARLY from its own window gates, a hold pair, a NAND arbiter, a Seitz filter and a capture flop; WIDE toggle |
| cp | cells/cp.spice | the buffered current-steering pump, geometric ICP DAC (3 bits, 12-92 µA) on the reference side, 5-bit signed trim, make-before-break switch drivers, HOLD to VHOLD |
| lf | cells/lf.spice | C1 0.85 pF (cap_mim_m3_1), R 30 kΩ (res_high_po), C2 0.15 pF |
| dline | cells/dline.spice | REF splitter and replica stage, clocked-inverter injection multiplexer with a keeper, four pseudo-differential starved stages (lvt), degenerated V-to-I, 4-bit capacitor band, phase taps, FBO dummy matching REFO's load |
| div8 | cells/div8.spice | self-correcting Johnson counter on the ring's phases, select window, REF arming (slip), select time-out, ALIGN, INJ, CKD |
| bias | cells/bias.spice | two self-biased loops (rising and falling with temperature) summed flat, with start-up; IREF, VBR, VBBUF, hold levels |
| outbuf | cells/outbuf.spice | differential-to-single stage and tapered chain into the PHY load |
| top | cells/mdll.spice | joins the blocks with the estimated wires between them |
| logic | rtl/*.sv | sequencer, binary band search with containment, ICP from the measured κ, lock and loss of lock from WIDE, sign-sign trim on EARLY, REF watchdog in the CKD domain, registers |
| model | model/sampled.py | the ring's phase each reference period, the window rules (stall, realign, slip, align), Kv(VC) by band, the PFD's timing, the pump's charge per comparison, trim, the filter with its ripple pole |

## Results

Every figure comes from the transistor cells through `signoff` at the specification's three
corners: tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, slow passives), ff (1.89 V, -40 °C, fast
passives). From commit 7f3187e on, the pump is its C-only extraction (layout/cp.py) and every
other block its schematic with junction areas, and from run CA on the kit's standard cells
inside the PFD, delay line and select counter are as the kit has laid them out; model figures come from the sampled model with
parameters that the model bench measured on those cells at that corner. The runs (the history
of CI runs is in doc/notes/ci-time.md):

- **R**: `.ci/run` on a clean clone of commit fdb81f7 (the extracted pump, the cells that every
  later run has).
- **V**: `.ci/run` on a clean clone of commit 63d8aec (the same cells; the loop's trim check).
- **AA**: `.ci/run` on a clean clone of commit 27bec42 (the same cells; the deadzone and
  pump-charge benches on one pump run offset by offset), 58 minutes with no swap file.
- **AC**: `.ci/run` on a clean clone of commit 2e8ab54 (the same cells and figures as AA, and
  the own row pump_icp_nominal), 52 minutes 29 s with no swap file.
- **t4**: `signoff sim signoff/gavotte.toml loop --corner c` on the two-run loop bench
  (doc/notes/loop-two-runs.md). **hs/ss**: run t4/loop_ss's held deck at 400 steps a ring cycle.
- **h/\***: `signoff sim signoff/gavotte.toml BENCH --corner c -j 1` on the shortened benches of
  this state (doc/notes/ci-time.md), on the same cells: h/div5 and h/div6 (the div bench with
  the restart and offset windows), h/ring2, h/inject_final, h/pfd1 and h/pfdearly1, h/model,
  h/loop_tt and h/loop_ss, h/flow_sim2. **h/flow_x**: `signoff sim signoff/gavotte.toml flow
  --out build/flow_x` on commit e025bc2, the flow repaired and timed at both ss and both ff
  libraries.
- **L80**: `make loop80 CORNER=c` with an 80 MHz reference, on the pump's schematic (not rerun).
- **G**: `signoff sim signoff/gavotte.toml logic`, against tests/cases/model_*.json.
- **kv5**: `signoff sim signoff/gavotte.toml model --corner c --out build/kv5/m_c` on the model
  with its ring table at five levels (commit "Model: the ring table at five levels"), each
  corner with its rows' crossings.
- **BB**: `.ci/run` on a clean clone of commit be3786d; every worst-case figure in its report equals
  run BA's, except the model's, which equal run kv5's.
- **BA**: `make signoff` (every configuration in signoff/, whole) on the work tree of commit
  5f30338, the bias of two summed self-biased loops and the PFD released a period ahead of its
  window, with the crossings run beside it at a lower priority. Its figures replace the earlier
  runs' in the table; rows at the crossings are given by their condition.

- **CA**: `.ci/run` on a clean clone of commit dabfba8, the kit's standard cells as laid out,
  the select counter's drawn W flop and the PFD's self-holding input gates (HOME unset, 8 cores).
  It failed: the ring bench at ff met its 90-minute time-out, and model_agreement and
  loop_gain_agreement missed at ff (doc/notes/ci-time.md). Its figures replace the earlier runs'
  in the table, except the ring bench's at ff, which are run RF3's.
- **CB**: `.ci/run` on a clean clone of commit f98fb0f beside ../shared (HOME unset, 8 cores):
  the same cells, the ring bench without device bypass, and the cuts of doc/notes/ci-time.md
  (operating-point nodesets, the loop's two-deck wide fit, the flags decks' 10 ps step). It
  passed (SIGNOFF OPEN on gavotte with every miss on the pending list, SIGNOFF PASS on pump).
  Every figure in the table equals run CA's except those marked CB: the ring rows (read at
  every corner now), dj_injected and model_agreement, which moved with the loop's start point
  (doc/notes/ci-time.md).
- **D4**: `signoff sim signoff/gavotte.toml div --corner c` on the same select counter, also at
  ss, -40 °C and at ff, 105 °C, 1.71 V (doc/notes/div8-window-after-natural-edge-ss.md).
- **RF3**: `signoff sim signoff/gavotte.toml ring --corner ff -j 1` on dabfba8 with the ring
  bench run without device bypass (doc/notes/ring-bypass-ff.md).
- **CD**: `.ci/run` on a clean clone of commit 1055ecf beside ../shared (HOME unset, 8 cores):
  CB's cells and benches with the model's decks side by side; the table's 56 figures that name
  a row of its values.csv equal it at the printed digits.
- **MS**: `signoff sim signoff/gavotte.toml model --corner tt` (three conditions) with the
  model's charge and ring decks side by side; at tt its parameter file and printed figures
  equal run CA's except window_close_s, as in run CB (the flags decks' step); its two crossing
  conditions were not compared (doc/notes/ci-time.md).
- **CE**: `.ci/run` on a clean clone of commit 8b7bbb5 beside ../shared (HOME unset, 8 cores):
  the PFD's input gates with their window term held past WIN's fall (doc/notes/pfd-late-ref-ff-self-hold.md).
  It failed: the ring bench read no value at any corner (its committed nodeset named the former
  gates' inner nodes, regenerated since, doc/notes/ci-time.md), and loop_gain_agreement missed at
  ff with the row off the pending list. Its figures replace the earlier runs' where the table
  names CE; the ring rows are run CB's.
- **A1**: `make acquire` at ss on the cells of run CA: the whole transistor MDLL from the
  logic's codes through ALIGN and acquisition (doc/notes/acquire.md).

The drawn pump's own table below names its runs too (y, pc, T, Z, C, A, s11 and s12), each
described in the note it cites.

| row | limit | tt | ss | ff | run | state |
|---|---|---|---|---|---|---|
| range_low: slowest band at 0.5 V | ≤ 640 MHz | 417.0 | 344.2 | 489.6 | CB | met; the ring bench without device bypass (doc/notes/ring-bypass-ff.md), from its operating points' nodeset (doc/notes/ring-op-nodeset.md) |
| range_high: fastest band at 1.2 V | ≥ 800 MHz | 1163.8 | 864.5 | 1579.2 | CB | met |
| band_overlap | ≥ 10 % | 86.1 | 69.6 | 93.5 | CB | met |
| pump_mismatch, 40 samples, 3σ, 0.5/0.85/1.2 V | ±5 % | -2.48 .. +2.61 | | | CA | met |
| pump_mismatch_corners, nominal | ±5 % | -0.18 .. +0.17 over the three corners and 0.5/0.85/1.2 V | | | CA | met |
| dead_zone: least charge gain ratio | ≥ 0.5 | 0.855 | 0.838 | 0.853 | CE | met (0.885 at ss, -40 °C, 1.71 V and 0.871 at ff, 105 °C, 1.71 V: rows dead_zone_cold and dead_zone_hot_low) |
| divider_count | 8 | 8 | 8 | 8 | CA | met |
| select_margin | ≥ 100 ps | 192.9 | 71.5 | 269.3 | CA | not met at ss (pending): read in the restart window and with REF 29-37 ps ahead of and behind FB; 45.8 ps at ss, -40 °C (run D4) |
| div_window_open (own row: SELB's fall before the free-running ring's natural edge reaches the FB leg, band 1, middle hold level) | ≥ 100 ps | 225.0 | 110.7 | 310.7 | CA | met; 74.2 ps at ss, -40 °C and 234.4 ps at ff, 105 °C, 1.71 V (run D4) |
| bias_start | 1 | 1 | 1 | 1 | BA | met (also at -40 / 105 °C and 1.71 / 1.89 V at each corner) |
| bias_iref, bias_vhold_*_range (own rows: each corner at -40 / 105 °C and 1.71 / 1.89 V) | 16-24 µA; 0.58-0.72 / 0.78-0.92 / 0.98-1.12 V | IREF 19.55-21.04 µA; levels 0.598-0.622 / 0.840-0.874 / 1.037-1.080 V over the 15 conditions | | | BA | met (met in run CA) |
| out_duty | 45-55 % | 49.5 | 50.2 | 48.9 | CA | met |
| out_edge | ≤ 150 ps | 54.3 | 63.5 | 46.9 | CA | met |
| bandwidth_min (model, 80-100 MHz) | ≥ 2 MHz | 3.11 | 2.63 | 4.61 | CE | met; 1.97 MHz at ss, -40 °C, 1.71 V (row bandwidth_min_cold, pending: doc/notes/loop-dj-ss-crossings-bias.md) and 3.09 MHz at ff, 105 °C, 1.71 V |
| bandwidth_max (model) | ≤ 8 MHz | 4.64 | 4.11 | 8.60 | CE | not met at ff (pending): 80 MHz locks near VL, where the ring's gain is 1.3 times its mean; 4.26 and 5.01 MHz at the two crossings |
| peaking (model) | ≤ 1 dB | 0.00 | 0.00 | 0.00 | CA | met (0.00 at the crossings) |
| lock_time (model, ±90°) | ≤ 3 µs | 0.067 | 0.100 | 0.367 | CE | met (0.153 and 0.200 µs at the crossings) |
| ring_hold_cover (bands between the hold levels cover 640-800 MHz) | 1 | 1 | 1 | 1 | CB | met, and by the model bench at every corner and crossing |
| random_jitter (model) | ≤ 8 ps rms | | | | | not built (pending) |
| lock_typical (loop bench: settling run, then the transistor MDLL started in lock) | 1 | 1 | | | CA | met |
| lock_corners | 1 | 1 | 1 | 1 | CA | met from the loop bench's start: its transistor runs start in lock after a settling run. From the logic's own codes at ss, 100 MHz, through ALIGN and acquisition on transistors (run A1) the MDLL locks in 0.130 µs, but 5 of 65 REF edges after ALIGN's release are not taken (acquire_windows, pending); not run at tt and ff |
| dj_injected at the bench's preset trim code, 200 steps a cycle | ≤ 20 ps pk-pk | 4.66 | 16.81 | 5.19 | CE | met at the preset code (4.79 / 19.62 / 5.19 ps in run CB, before the PFD's window term was held; 4.85 / 19.65 / 5.19 ps in run CA; the run with the step halved not made for runs CA and CB). The DJ after the chip's own calibration is not measured: the sign-sign trim finds no EARLY flip within two codes of the preset at any corner (loop_trim_flip, pending) |
| power, loop locked at 800 MHz | ≤ 12 mW | 5.77 | | | CE | met (stretch 8 mW met) |
| model_agreement (largest gap after a 100 ps step) | ≤ 20 % | 1.71 | 3.55 | 9.98 | CE | met over the 10 periods after the step that the loop bench compares, where the row compares 40: not yet the row as specified (pending key model-agreement-40-periods). 141.62 % at ff in run CB, where the PFD did not compare a REF 113 ps late (doc/notes/pfd-late-ref-ff-self-hold.md) |
| loop_gain_agreement (own row: fitted G, model against transistors) | ≤ 20 % | 3.42 | 2.24 | 22.21 | CE | not met at ff (pending): G 0.259 on the model against 0.201 on the transistors; not traced |
| trim check: EARLY flip after the preset; codes to each end (own rows: a flip, ≥ 4 codes to each end) | | no flip; 19 / 12 | no flip; 14 / 17 | no flip; 26 / 5 | CA | no flip at any corner (pending: loop_trim_flip); the reach to each end met |
| UP / DN width in lock, net charge a period | | 665.8 / 669.7 ps, -0.193 fC | 930.2 / 936.7 ps, -0.833 fC | 509.7 / 514.1 ps, -0.100 fC | CA | (R3-1; the held transistor run's last 8 periods, 4-11 periods after HOLD is released, while VC still moves toward lock) |
| lock with an 80 MHz reference | | locked, DJ 9.07 ps, TRIM +3 | locked, DJ 4.99 ps, TRIM +1 | not contained: band 15 spans 671-950 MHz between the hold levels | L80 | schematic pump and the kit's plain cell netlists; locks at tt and ss; not at ff (R2-2, pending) |
| logic_failures (the RTL in Icarus around the model, 12 cases) | 0 | 0 | | | CA | met (on the model cases of the former cells, R4-5) |
| logic_cases | ≥ 8 | 12 | | | CA | met |
| logic_reset (unknown outputs after reset) | 0 | 0 | | | CA | met |
| flow_violations (the logic through the stock OpenROAD flow) | 0 | 0 | | | CA | met |
| flow_setup_slow / flow_hold_slow (the worse of ss at 100 °C and -40 °C, 1.60 V) | ≥ 0 ns | 0.197 / 0.159 | | | CA | met (both at -40 °C; doc/notes/flow-slow-cold.md) |
| flow_setup_fast / flow_hold_fast (the worse of ff at -40 °C and 100 °C, 1.95 V) | ≥ 0 ns | 2.382 / 0.110 | | | CA | met |
| flow_derate | ≥ 5 % | 5 | | | CA | met (1658 cells, 16 126 µm², doc/notes/flow.md) |

The project's own rows (design review findings and block operating points, about 60 of them)
are in `signoff/gavotte.toml`; `signoff/pending` lists each one not met with its figure.
`doc/design_review.rst` gives every review finding with its test and state.

## The drawn pump

`make layout` draws the pump with a short klayout.db script (`layout/cp.py`) into
`build/layout/cp.gds`, and `signoff run signoff/pump.toml` checks it: DRC in the kit's KLayout
deck and Magic's full rules, LVS, a C-only extraction and the row pump_dead_zone on the
extracted pump alone (bench `pumpcharge`: the PFD's pulse widths and edges at each corner
through the source resistance of its output branches, offsets -5 to +5 ps, into the loop
filter's devices at 0.85 V). The main PMOS and NMOS mirrors sit in common centroid with shorted
dummies inside guard rings, the two switches of each side mirror about their shared node next
to the VCP column, each switch driver is one CMOS cell whose inner nets stay on li1, the UP and
DN drivers alternate so that each switch gate's wire has its twin's length, and the MIM and
res_high_po of the buffer's compensation sit beside its output stage. `signoff/gavotte.toml`
gives the pump its layout, so every gavotte bench and the transistor loop simulate the
extraction.

![pump layout](doc/plots/cp_layout.png)

Runs y/*: `signoff sim signoff/pump.toml pumpcharge` or `signoff sim signoff/gavotte.toml BENCH`
at the corner named, on commit 7f3187e's layout. Runs pc/sch_* are the pumpcharge bench with
`--schematic` on the cells of run C, before cp_gate's PG inverter was resized. Run R is CI on
commit fdb81f7 (the buffer's compensation retuned on the extraction).

| figure | schematic | extracted | runs |
|---|---|---|---|
| area | | 155.2 x 218.4 µm (33 905 µm², cp.area_um2) | signoff/pump.toml, lvs, on fdb81f7's layout |
| DRC, LVS | | no violation, match | signoff/pump.toml |
| charge gain, pumpcharge (≥ 0.5), tt / ss / ff | 0.751 / 0.805 / 0.569 | 0.853 / 0.836 / 0.802 | pc/sch_*; AA |
| charge at zero offset, pumpcharge, tt / ss / ff | -0.30 / -0.09 / -0.80 fC | -0.54 / -0.37 / -0.65 fC | pc/sch_*; AA |
| dead_zone with the PFD (deadzone bench), tt / ss / ff | 0.740 / not recorded / 0.584 | 0.868 / 0.602 / 0.819 | Z, C; AA |
| deadzone_gate_width (±10 ps), tt / ss / ff | +4.76 / +3.57 / +3.76 ps | +10.71 / -23.40 / +29.31 ps | Z, C; AA |
| deadzone_early_vs_zero (±4 ps), tt / ss / ff | +2.81 / not recorded / -1.53 ps | -2.35 / -0.42 / -8.03 ps | Z, C; AA |
| pump_mismatch, 40 samples, 3σ, tt | -2.76 .. +2.96 % | -2.48 .. +2.61 % | A; R |
| buffer settling, VBUF - VCP 3 ns after a step (±1 mV), tt / ss / ff | -0.15 / -0.16 / -0.16 mV | -1.16 / -2.50 / +0.02 mV | doc/notes/cp-buffer-peaking.md's pumptran runs; R |
| dj_injected in the locked loop at the bench's preset trim code (≤ 20 ps; after the chip's own calibration: not measured), tt / ss / ff | 2.80 / 17.83 / 27.51 ps | 3.78 / 15.27 / 7.97 ps | C; R, V |
| switch gate nets | 0.5 fF estimated | 5.0-8.9 fF | `signoff extract` |
| driver inner nets (ON, OB) | | 1.5-2.0 fF | same |
| UP, UPB, DN, DNB inputs | | 1.1-1.8 fF | same |

The first extraction steered no charge: the drivers' inner nets ran to the spine and carried
64-71 fF (doc/notes/cp-layout-driver-coupling.md). With the drivers drawn as cells, the UP
switches lagged the DN switches and the pfets conducted 40-60 ps longer than the nfets
(doc/notes/cp-layout-gate-skew.md); the drivers now alternate and the PG inverter is N 0.42/0.15
with P 0.8. The gate width and the charge at zero offset are still outside the project's own
rows at ff (signoff/pending). Balanced driver inverters hold the gate width within ±10 ps at all
three corners in scratch runs, but they raise the DN charge at zero offset, because the UP switch
conducts through its pfet and the DN switch through its nfet: the two rows ask for opposite skews
of one driver (doc/notes/cp-layout-gate-balance.md), so the driver is unchanged. Low-threshold
switches (pfet 4.5/0.35) with the balanced driver meet both rows at all three corners in a drawn
and extracted copy, but the loop on it at ff locks with 28 ps of phase error and 29.8 ps of DJ
(runs s12/drawn), so they are not taken. The drawn wiring
on the buffer's inner nodes made it ring at 250 MHz; its compensation is retuned on the extraction
to a 12 x 12 µm MIM and an Rz of l 0.8 (doc/notes/cp-layout-buffer-ringing.md), which leaves
buffer settling outside ±1 mV at tt and ss.

## What you need

- `signoff`, the sign-off command of this machine (`signoff help`): it runs every bench at every
  corner and judges each figure against the specification's locked limits. Only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in
  `signoff/pending`.
- ngspice (45), Icarus Verilog (iverilog, vvp), the SKY130 kit under `$PDK_ROOT`, Python 3 with
  pip (numpy, pytest and cocotb are installed by the commands below).

## Two commands

    make          # set up, draw the pump, run the loop bench at tt and print its figures
    make test     # set up, then run the measurement and model tests (pytest)

`make` prints every figure of the loop bench and then the rows it missed. A missed row is a
result, not a failed command: `make` exits non-zero only when the run itself could not complete
(signoff judged no row, or a row read no value). At tt it took 46 minutes 44 s and 107 CPU-minutes on 8 cores, alone on the machine (run mk2: `make` on a fresh clone of 8dc7531 with HOME unset; its figures equal run CD's at tt).

`.ci/run` installs what it uses, calls `make test`, then draws the pump and runs `signoff run` on
signoff/gavotte.toml with signoff/pump.toml beside it, and prints `signoff/pending` and the run's
CPU time. The two together start no more simulations than the machine has cores (one slot for
the pump's configuration, at most eight for the other, one for each 2.5 GB available). It needs no swap file. Run
CE (a clean clone of 8b7bbb5, the PFD's held window term) took 106 minutes 16 s and 740
CPU-minutes and failed on the ring bench's stale nodeset and on loop_gain_agreement at ff, then
off the pending list; both are mended, and no whole CI has run since (doc/notes/ci-time.md). Run
CD, the last one that passed (a clean clone of commit 1055ecf beside ../shared, HOME unset, 8 cores),
started at 03:12:58 UTC on 27 December and ended at 04:57:59 (105 minutes 1 s: spec check
5889 s, faults 394 s), peaked at 14 031 MB and used 778 CPU-minutes, with the table's 56
figures that name a row of its values.csv as printed here; it passed, but it is over the hour. Run CB (f98fb0f) had taken 107 minutes
14 s and 773 CPU-minutes. Run CA (dabfba8) had taken 162 minutes 32 s and 1060 CPU-minutes and failed (the
ring bench at ff met its time-out); run BB (be3786d, the kit's plain cell netlists) 65 minutes
35 s and 460 CPU-minutes. The one commit after CB queues the crossings' rows after the inject
rows (signoff/gavotte.toml) and was checked by `signoff validate` and `make test`, not by a
whole CI run. Run CC (a clean clone of 6c5742d, which strengthened the delay line's stall keeper) failed on loop_trim_reach_high at ff; that cell change is reverted (doc/notes/div8-align-release-lost-edge.md, doc/notes/ci-time.md). The move is traced to the loop bench's deck at the high hold level at ff, where the PFD's DN output, high from the operating point on the present cells (review finding R6-2a), lets VC sag to 0.954 V, so ICP reads 3 there, not 2 (pending row loop-hold-level-ff). The landing of 1d75463, the same cells and benches as CB's commit, did not finish within 7200 s; the model's charge and ring decks now run side by side, the inject bench three decks at a time and the flow at the loop's priority, which move no figure (run MS, doc/notes/ci-time.md). The cost of each bench and each row's figure before and after the cuts are in
doc/notes/ci-time.md and ci-rows.md. The specification aims at 30 minutes (pending key ci-time). Other verbs: `make ring` (or pump, pumptran, deadzone,
div, bias, outbuf, pfd, pfdearly, pumpstart, inject, model, logic) runs one bench at `CORNER`
(default tt); `make flow` the logic through the stock OpenROAD flow; `make loop80` the loop bench
with an 80 MHz reference; `make dj-halfstep` the loop bench at tt with its transistor runs at 400
steps a ring cycle; `make sweeps` the whole ALIGN-release and REF-offset sweeps at every corner
(hours, outside CI); `make acquire` the whole transistor MDLL from the logic's codes through
ALIGN and acquisition at `ACQUIRE_CORNER` (default ss; about 76 CPU-minutes, outside CI,
recorded in doc/notes/acquire.md); `make crossings` each block's shortest bench and the model at the four
crossings of the ranges (signoff/crossings/crossings.toml, outside CI, recorded in
doc/notes/crossings.md); `make signoff` the whole sign-off. Every target that simulates draws
the pump first.

## Layout of the project

`cells/` one block a file and the top level; `rtl/` the logic, one module a file; `tb/` its
cocotb bench and Icarus reset test; `benches/` one deck a bench and the command benches
(`loop.py`, `model.py`, `logic.py`, `inject.py` with its scenarios `offset.py` and `align.py`); `flow/` the logic's OpenROAD flow script; `model/` the sampled loop model,
its characterisation from the blocks and the measurements (Python, with pytest cases in
`tests/`); `tests/cases/` the test inputs the project writes, `tests/faults/` the planted bugs;
`signoff/` the configuration, the locked limits' copies and the pending list; `doc/` the review
table (`design_review.rst`) and the design notes (`notes/`, one failure a file, with its cause
and fix).

## Open items

`signoff/pending` lists every row not met, with its best figure, its run and its reason, and
every part of the specification not built yet (the layout, the flow, the random-jitter
estimate, the datasheet). CI prints it.
