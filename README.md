# gavotte-mdll

An 800 MHz multiplying delay-locked loop (x8 of an 80-100 MHz reference) on SKY130 at 1.8 V
(±5 %), -40 to 105 °C, that clocks a wide stacked-memory PHY. Every eighth output cycle the
ring takes the reference edge instead of its own, so its phase is reset each reference period;
a phase detector and a buffered current-steering charge pump trim the ring's delay until the
two edges coincide. Whatever static offset the pump leaves lands on the injected cycle as
deterministic jitter, so the pump is the heart of the design: wide-swing cascode source and
sink with long-channel main devices, always on, complementary triode switches that steer each
current to the filter or to a unity-gain buffer holding the idle nodes at the control voltage,
and a 5-bit offset-trim DAC.

This is a first cut: all seven analog blocks are hand-written transistor schematics with
junction areas and estimated wire loads; nothing is drawn yet, and the logic and the loop model
are not built (see [Open items](#open-items)).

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
```

| block | file | what it is |
|---|---|---|
| pfd | cells/pfd.spice | tri-state PFD of kit flops, REF and FB each gated by the window, reset through a delay and held until the window closes; complementary aligned outputs; EARLY arbiter with a metastability filter and capture flop; WIDE toggle |
| cp | cells/cp.spice | the buffered current-steering pump, ICP (3 bits) on the reference side, 5-bit signed trim, HOLD to VHOLD |
| lf | cells/lf.spice | C1 0.85 pF (cap_mim_m3_1), R 30 kΩ (res_high_po), C2 0.15 pF |
| dline | cells/dline.spice | REF splitter and replica stage, injection multiplexer, four pseudo-differential starved stages (lvt), degenerated V-to-I, 4-bit capacitor band, phase taps |
| div8 | cells/div8.spice | self-correcting Johnson counter on the ring's phases, select window, REF arming (slip), select time-out, ALIGN, INJ, CKD |
| bias | cells/bias.spice | constant-gm reference with start-up; IREF, VBR, VBBUF, hold levels |
| outbuf | cells/outbuf.spice | differential-to-single stage and tapered chain into the PHY load |
| top | cells/mdll.spice | joins the blocks with the estimated wires between them |

## Results

Every figure comes from the transistor schematics (junction areas and estimated wire loads; no
layout is extracted yet) through `signoff`, which runs each bench at the three corners of the
specification: tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, slow passives), ff (1.89 V, -40 °C, fast
passives). "Run" names the sign-off run and the commit whose cells it simulated: A is
`signoff run signoff/gavotte.toml` at commit daf514d; B is `signoff sim ... div --corner X` at
commit 9a31b6c (the select counter as committed); C is `signoff sim ... loop --corner X` at
the cells of commit 9a31b6c with `benches/loop.py` as committed with this table. The model, the logic and the flow are not built: their rows are pending.

| row | limit | tt | ss | ff | run | state |
|---|---|---|---|---|---|---|
| range_low: slowest band at 0.5 V | ≤ 640 MHz | 488.8 | 384.7 | 585.2 | A | met |
| range_high: fastest band at 1.2 V | ≥ 800 MHz | 1198.7 | 884.7 | 1624.5 | A | met |
| band_overlap | ≥ 10 % | 79.3 | 53.3 | 91.1 | A | met |
| pump_mismatch, 40 samples, 3σ, 0.5/0.85/1.2 V | ±5 % | -2.15 .. +1.68 | | | A | met |
| pump_mismatch_corners, nominal | ±5 % | -0.22 .. +0.07 | -0.30 .. +0.24 | -0.27 .. +0.06 | A | met |
| dead_zone: least charge gain ratio | ≥ 0.5 | 0.832 | 0.815 | 0.773 | A | met |
| divider_count | 8 | 8 | 8 | 8 | B | met |
| select_margin | ≥ 100 ps | 212.6 | 117.0 | 234.9 | B | met |
| bias_start | 1 | 1 | 1 | 1 | A | met |
| out_duty | 45-55 % | 49.5 | 50.1 | 48.9 | A | met |
| out_edge | ≤ 150 ps | 50.5 | 59.4 | 43.4 | A | met |
| lock_typical | 1 | 1 | | | C | met |
| lock_corners | 1 | 1 | 0 | no value | C | not met (pending) |
| dj_injected, after trim | ≤ 20 ps pk-pk | 102.5 | not locked | not locked | C | not met (pending) |
| power, loop locked at 800 MHz | ≤ 12 mW | 5.52 | | | C | met |
| bandwidth, peaking, lock time, random jitter | model rows | | | | | not built (pending) |
| model_agreement | ≤ 20 % | | | | | not built (pending) |
| logic_*, flow_* | | | | | | not built (pending) |

The project's own rows (design review findings and block operating points) are in
`signoff/gavotte.toml`; those not met stand in `signoff/pending`. Loop bench wall time at tt: 783 s for the band search, the trim calibration and the closed-loop
deck (544 s of it), with the ss and ff runs beside it.


## What you need

- `signoff`, the sign-off command of this machine (`signoff help`): it runs every bench at every
  corner and judges each figure against the specification's locked limits. Only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in
  `signoff/pending`.
- ngspice (45), the SKY130 kit under `$PDK_ROOT`, Python 3 with pip (numpy and pytest are
  installed by the commands below).

## Two commands

    make          # set up, then run the transistor loop at the typical corner and print its figures
    make test     # set up, then run the measurement tests

`.ci/run` calls `make test`, then `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`. Other verbs: `make ring` (or pump, deadzone, div, bias, outbuf, pfd) runs one
block bench at the typical corner, `make behavioural` the behavioural loop deck (judged by no
row), `make signoff` the whole sign-off.

## Layout of the project

`cells/` one block a file and the top level; `benches/` one deck a bench and the loop's command
bench (`loop.py`); `model/` measurements (Python, with pytest cases in `tests/`); `signoff/`
the configuration, the locked limits' copy and the pending list; `doc/` the review table
(`review.md`), the second review's cases (`design_review.rst`) and the design notes (`notes/`,
one failure a file, with its cause and fix).

## Open items

`signoff/pending` lists every row not met, with its best figure and reason, and every part of
the specification not built yet. CI prints it.
