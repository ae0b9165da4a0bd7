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
C-only extraction in place of its schematic (see [The drawn pump](#the-drawn-pump)). The logic (band search, ICP choice, lock detect,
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
  bias ─► IREF (pump), VBR (ring), VBBUF, VHOLD (0.65/0.85/1.05 V by HLEV)
  logic (CKD and REF domains) ◄─ EARLY, WIDE, SLIP, CKD ─► BAND, ICP, TRIM, HLEV, HOLD, INJ, ALIGN
```

| block | file | what it is |
|---|---|---|
| pfd | cells/pfd.spice | tri-state PFD of kit flops, REF and FB each gated by the window; every comparison ends by its own reset, WIN's fall reaching the reset only through a stretcher; complementary aligned outputs; EARLY from a hold pair, a NAND arbiter, a Seitz filter and a capture flop; WIDE toggle |
| cp | cells/cp.spice | the buffered current-steering pump, geometric ICP DAC (3 bits, 12-92 µA) on the reference side, 5-bit signed trim, make-before-break switch drivers, HOLD to VHOLD |
| lf | cells/lf.spice | C1 0.85 pF (cap_mim_m3_1), R 30 kΩ (res_high_po), C2 0.15 pF |
| dline | cells/dline.spice | REF splitter and replica stage, clocked-inverter injection multiplexer with a keeper, four pseudo-differential starved stages (lvt), degenerated V-to-I, 4-bit capacitor band, phase taps, FBO dummy matching REFO's load |
| div8 | cells/div8.spice | self-correcting Johnson counter on the ring's phases, select window, REF arming (slip), select time-out, ALIGN, INJ, CKD |
| bias | cells/bias.spice | constant-gm reference with start-up; IREF, VBR, VBBUF, hold levels |
| outbuf | cells/outbuf.spice | differential-to-single stage and tapered chain into the PHY load |
| top | cells/mdll.spice | joins the blocks with the estimated wires between them |
| logic | rtl/*.sv | sequencer, binary band search with containment, ICP from the measured κ, lock and loss of lock from WIDE, sign-sign trim on EARLY, REF watchdog in the CKD domain, registers |
| model | model/sampled.py | the ring's phase each reference period, the window rules (stall, realign, slip, align), Kv(VC) by band, the PFD's timing, the pump's charge per comparison, trim, the filter with its ripple pole |

## Results

Every figure comes from the transistor cells through `signoff` at the specification's three
corners: tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, slow passives), ff (1.89 V, -40 °C, fast
passives). From commit 7f3187e on, the pump is its C-only extraction (layout/cp.py) and every
other block its schematic with junction areas; model figures come from the sampled model with
parameters that the model bench measured on those cells at that corner. The runs:

- **t4**: `signoff sim signoff/gavotte.toml loop --corner c` on the loop bench in the
  specification's two-run form (doc/notes/loop-two-runs.md), the three corners at once on 8
  cores, on the cells and layout of fdb81f7.
- **X**: `.ci/run` on a clean clone of commit d274f9e (the two-run loop bench, KLU in the pfd,
  deadzone, div and model decks; the cells and layout of fdb81f7), 8 cores, nine simulations at
  a time on its swap file. Its loop figures at tt and ss equal run t4's; its spec check ended
  OPEN in 6190 s (the same 70 of 90 items as run W; the loop's ff corner, handed out at 38
  minutes, ended it); faults 662 s, all three caught; gavotte SIGNOFF OPEN; pump SIGNOFF PASS;
  7266 s in all, 66 s past CI's two hours (doc/notes/ci-time.md).
- **W**: `.ci/run` on a clean clone of commit b86ac01 (the two-run loop bench, before KLU), nine at
  a time: gavotte's spec check ended OPEN in 6007 s (70 of 90 items passed, every failing row
  on `signoff/pending`); stopped in its faults at 125 minutes, over CI's two hours.
- **k**: `signoff sim signoff/gavotte.toml BENCH --corner tt` in a scratch copy with KLU in the
  pfd, deadzone and model decks, for doc/notes/ci-time.md.
- **hs/ss**: run t4/loop_ss's held transistor deck at 400 steps a ring cycle, run alone with
  ngspice and measured with `model/loopmeasure.py` (DJ with the step halved).
- **V**: `.ci/run` on a clean clone of commit 63d8aec (the cells and layout of fdb81f7; the loop's
  phase step after the trim check's last read), 8 cores, seven simulations at a time on its swap
  file, 138 minutes in all. gavotte ended SIGNOFF OPEN (spec 6316 s, every failing row on
  `signoff/pending`; faults 1595 s, all three caught). The loop's figures equal run T's but for
  the trim check (no flip at any corner, doc/notes/loop-trim-read-step.md) and the model
  comparison, which starts one period later.
- **T**: `.ci/run` on a clean clone of commit 321b6b6 (the cells and layout of fdb81f7), 8 cores,
  five simulations at a time on its swap file, 158 minutes in all. gavotte ended SIGNOFF OPEN
  (spec 6401 s, every failing row on `signoff/pending`; faults 2660 s, all three caught) and
  pump SIGNOFF PASS (DRC, LVS, extraction, pump_dead_zone 0.855 / 0.832 / 0.803 at tt / ss /
  ff, the layout fault caught). The figures compared with run R's (each row's extremes, and every
  corner of the deadzone, loop, pumptran and model benches) are the same.
- **R**: `.ci/run` on a clean clone of commit fdb81f7 (the extracted pump with its buffer's
  compensation retuned). Its gavotte run ended SIGNOFF FAIL for one item alone: the pending row
  loop_gain_agreement had nothing left failing under it (met at every corner), and was removed
  after the run. The machine was shut down during its `signoff/pump.toml` run.
- **F**: `.ci/run` on a clean clone of commit e80b35b (the extracted pump before that retune).
  Its deadzone runs were killed at every corner when eight simulations at once ran the machine
  out of memory (doc/notes/ci-out-of-memory.md).
- **y**: `signoff sim signoff/gavotte.toml BENCH --corner c` (and `signoff/pump.toml
  pumpcharge`) on commit 7f3187e's cells and layout, one bench at one corner.
- **C**: `.ci/run` on a clean clone of commit edabccf (the pump's schematic), for comparison.
- **H**: `make dj-halfstep`, the loop at tt with its lock deck at 400 steps a ring cycle, on the
  pump's schematic (not rerun on the extracted pump): the DJ figure held with the step halved.
- **L80**: `make loop80 CORNER=c` with an 80 MHz reference, on the pump's schematic (not rerun).
- **s12/drawn**: `signoff sim signoff/gavotte.toml BENCH --corner c` on the extraction of a copy of
  the layout with low-threshold switches and the balanced driver (doc/notes/cp-layout-gate-balance.md),
  which no commit holds yet; **s12/buf** the same with the buffer's output stage at 1.5 times
  (doc/notes/cp-layout-buffer-ringing.md).
- **G**: `signoff sim signoff/gavotte.toml logic`, against tests/cases/model_*.json.

| row | limit | tt | ss | ff | run | state |
|---|---|---|---|---|---|---|
| range_low: slowest band at 0.5 V | ≤ 640 MHz | 416.8 | 344.0 | 489.9 | R | met |
| range_high: fastest band at 1.2 V | ≥ 800 MHz | 1164.0 | 864.5 | 1579.2 | R | met |
| band_overlap | ≥ 10 % | 86.1 | 69.4 | 93.3 | R | met |
| pump_mismatch, 40 samples, 3σ, 0.5/0.85/1.2 V | ±5 % | -2.48 .. +2.61 | | | R | met |
| pump_mismatch_corners, nominal | ±5 % | -0.18 .. +0.17 over the three corners and 0.5/0.85/1.2 V | | | R | met |
| dead_zone: least charge gain ratio | ≥ 0.5 | 0.877 | 0.601 | 0.858 | R | met |
| divider_count | 8 | 8 | 8 | 8 | R | met |
| select_margin | ≥ 100 ps | 222.9 | 96.7 | 211.3 | R | not met at ss (pending) |
| bias_start | 1 | 1 | 1 | 1 | R | met |
| out_duty | 45-55 % | 49.5 | 50.1 | 48.9 | R | met |
| out_edge | ≤ 150 ps | 50.5 | 59.4 | 43.4 | R | met |
| bandwidth_min (model, 80-100 MHz) | ≥ 2 MHz | 2.69 | 2.67 | 4.87 | R | met |
| bandwidth_max (model) | ≤ 8 MHz | 7.41 | 3.16 | 6.98 | R | met |
| peaking (model) | ≤ 1 dB | 0.00 | 0.00 | 0.00 | R | met |
| lock_time (model, ±90°) | ≤ 3 µs | 0.067 | 1.063 | 0.341 | R | met |
| random_jitter (model) | ≤ 8 ps rms | | | | | not built (pending) |
| lock_typical (loop bench: settling run, then the transistor MDLL started in lock) | 1 | 1 | | | t4 | met |
| lock_corners | 1 | 1 | 1 | 1 | t4 | met |
| dj_injected, after trim, 200 steps a cycle | ≤ 20 ps pk-pk | 2.83 | 19.38 | 5.22 | t4 | met (ss within 1 ps of the limit; 19.60 ps with the step halved, run hs/ss) |
| power, loop locked at 800 MHz | ≤ 12 mW | 5.48 | | | t4 | met (stretch 8 mW met) |
| model_agreement (largest gap after a 100 ps step) | ≤ 20 % | 3.81 | 4.72 | 6.01 | t4 | met |
| loop_gain_agreement (own row: fitted G, model against transistors) | ≤ 20 % | 17.39 | 1.86 | 19.02 | t4 | met |
| trim check: EARLY at the preset and two codes after it; last code (own rows: a flip, ≥ 4 codes to each end) | | 1, 1, 1; +3 (19 / 12 to the ends) | 1, 1, 1; +1 (17 / 14) | 1, 1, 1; +15 (31 / 0) | V, t4 | no flip at any corner, and 0 codes above at ff (pending; runs R and T read a flip that was the phase step's: doc/notes/loop-trim-read-step.md) |
| UP / DN width in lock, net charge a period | | 463.4 / 462.7 ps, -0.1204 fC | 638.0 / 639.8 ps, -0.3472 fC | 360.3 / 360.0 ps, -0.1131 fC | t4 | (R3-1; the held transistor run's last 8 periods, 4-11 periods after HOLD is released, while VC still moves toward lock) |
| lock with an 80 MHz reference | | locked, DJ 9.07 ps, TRIM +3 | locked, DJ 4.99 ps, TRIM +1 | not contained: band 15 spans 671-950 MHz between the hold levels | L80 | schematic pump; locks at tt and ss; not at ff (R2-2, pending) |
| logic_failures (the RTL in Icarus around the model, 12 cases) | 0 | 0 | | | G | met |
| logic_cases | ≥ 8 | 12 | | | G | met |
| logic_reset (unknown outputs after reset) | 0 | 0 | | | G | met |
| flow_* | | | | | | not built (pending) |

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
| charge gain, pumpcharge (≥ 0.5), tt / ss / ff | 0.751 / 0.805 / 0.569 | 0.855 / 0.832 / 0.803 | pc/sch_*; T |
| charge at zero offset, pumpcharge, tt / ss / ff | -0.30 / -0.09 / -0.80 fC | -0.54 / -0.36 / -0.64 fC | pc/sch_*; T |
| dead_zone with the PFD (deadzone bench), tt / ss / ff | 0.740 / not recorded / 0.584 | 0.877 / 0.601 / 0.858 | Z, C; R |
| deadzone_gate_width (±10 ps), tt / ss / ff | +4.76 / +3.57 / +3.76 ps | +10.71 / -23.40 / +29.31 ps | Z, C; R |
| deadzone_early_vs_zero (±4 ps), tt / ss / ff | +2.81 / not recorded / -1.53 ps | -2.32 / -0.42 / -7.85 ps | Z, C; R |
| pump_mismatch, 40 samples, 3σ, tt | -2.76 .. +2.96 % | -2.48 .. +2.61 % | A; R |
| buffer settling, VBUF - VCP 3 ns after a step (±1 mV), tt / ss / ff | -0.15 / -0.16 / -0.16 mV | -1.16 / -2.50 / +0.02 mV | doc/notes/cp-buffer-peaking.md's pumptran runs; R |
| dj_injected in the locked loop (≤ 20 ps), tt / ss / ff | 2.80 / 17.83 / 27.51 ps | 3.78 / 15.27 / 7.97 ps | C; R, V |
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

    make          # set up, then run the loop bench at the typical corner and print its figures
    make test     # set up, then run the measurement and model tests (pytest)

`.ci/run` installs what it uses, calls `make test`, then draws the pump and runs `signoff run` on
every configuration in `signoff/` ten simulations at a time, on a 32 GB swap file that `.ci/run` makes where the machine allows it (three at a time without one). Run V, seven at a time with the earlier single-run loop bench, took 138 minutes on 8 cores; runs W and X, with the two-run loop bench and nine at a time, ran past two hours; ten at a time has not been run in CI yet; the specification aims at 30 minutes (pending key ci-time, doc/notes/ci-time.md), and prints `signoff/pending`. Other verbs: `make ring` (or pump, pumptran,
deadzone, div, bias, outbuf, pfd, pumpstart, offset, align, model, logic) runs one bench at
`CORNER` (default tt); `make loop80` the loop bench with an 80 MHz reference;
`make dj-halfstep` the loop bench at tt with its transistor runs at 400 steps a ring cycle; `make sweeps` the whole
ALIGN-release and REF-offset sweeps at every corner (hours, outside CI); `make signoff` the
whole sign-off.

## Layout of the project

`cells/` one block a file and the top level; `rtl/` the logic, one module a file; `tb/` its
cocotb bench and Icarus reset test; `benches/` one deck a bench and the command benches
(`loop.py`, `model.py`, `logic.py`, `offset.py`, `align.py`); `model/` the sampled loop model,
its characterisation from the blocks and the measurements (Python, with pytest cases in
`tests/`); `tests/cases/` the test inputs the project writes, `tests/faults/` the planted bugs;
`signoff/` the configuration, the locked limits' copies and the pending list; `doc/` the review
table (`design_review.rst`) and the design notes (`notes/`, one failure a file, with its cause
and fix).

## Open items

`signoff/pending` lists every row not met, with its best figure, its run and its reason, and
every part of the specification not built yet (the layout, the flow, the random-jitter
estimate, the datasheet). CI prints it.
