# Review of the bias and PFD changes (R6-1, R6-2)

The two changes under review are the bias generator built from a rising and a falling
self-biased loop with its current-fed hold ladder (R6-1), and the PFD whose detector leaves reset
a period ahead of its window and whose clocks are gated by WIN through an always-on pass gate
(R6-2). Every figure below comes from a scratch ngspice run of the schematic cells of commit 5f30338, on the kit's models at the condition named. The decks and their outputs are in
`build/rv/` of the review's own work folder (run rv), which is not committed. Run each deck from that folder, because its
`.spiceinit` (copied from a `signoff sim` run folder) sets the kit's model-check options. The
headers are written by `build/rv/hdr.py` exactly as signoff writes them, with the resistor and
capacitor corner chosen apart from the transistor corner. The pump in the decks of R6-2a is the
schematic `cp`, not the drawn and extracted one.

## Summary

| id | failing case | severity |
|---|---|---|
| R6-2a | A detector flop that powers up set holds UP or DN through bias settle and the whole band search, because WIN stays low until ALIGN and nothing else resets the flops. With HOLD on, the pump's current then flows through the hold switch and VC sits up to +344 mV or -343 mV off the hold level at ss, -40 °C, 1.71 V. The search measures its bands and κ at the wrong control voltages (band 0 at 100 MHz gets ICP code 6 in place of 3). | high |
| R6-1a | The low hold level's mismatch puts band 15 above 640 MHz at ff, 105 °C, 1.89 V in 2 of 40 seeds (653.9 and 644.2 MHz), so 80 MHz lies in no band for those parts. | high (a yield loss, about 5 % at that condition) |
| R6-1b | At the crossings of passives against transistors the summed current is not flat. IREF reads 25.51 µA at ss, res low, -40 °C, 1.89 V, over the 24 µA of bias_iref. VBR's current spans 15.98 to 24.98 µA, not the 19.8 to 20.2 µA that lets the ring bench use an ideal 20 µA source. At the skew corners the hold levels leave their rows (0.5747 V at sf, -40 °C, 1.71 V and 1.1209 V at fs, 105 °C, 1.89 V). | medium |

## R6-2a: a detector flop set at power-up pumps through the whole band search

**Case.** Nothing clears the detector flops at power-up. The reset is RSTB = NOR(RD2, WRB), with
WRB the o21ai of WSD, WSDDB and DONEB. With WIN low, WSD is low, DONE is held cleared and WSDDB is
high, so WRB is low and the flops are reset only by RD2, that is, only when both are set. One flop
set alone therefore stays set until a gated clock sets its partner. The gated clocks need WIN
high, and WIN is held low while INJ and ALIGN are low: the select counter's WB = !(V | H | U & PH4)
has U = W & INJ & !TO and V = 0 then, so the window never opens. The sequencer keeps INJ and ALIGN
low through the settle state (64 reference periods) and the search, and raises ALIGN only after
the search is done. Before this change the window term held the flops in reset while WIN was low,
so the state could not persist.

The PFD alone at ss, -40 °C, 1.71 V and at tt, with the REF flop's slave node kicked high for
1.5 ns at power-up, WIN held low through 50 Ω and 100 fF, and 19 REF edges (100 MHz) and 19 FB
edges (97 MHz) in 200 ns, holds UP at VDD for the whole run. RSTB stays at VDD and the gated REF
clock never exceeds 1.1 mV.

With HOLD on, the pump's buffer drives VCP through the output switch (nfet 2/0.15 with pfet
4/0.15), and a continuous UP or DN sends the whole pump current (ICP code 3, the logic's reset
value) through that switch. VCP and VC settle off the hold level within 1 µs and stay there.

| condition | HLEV | VHOLD | VC, UP held | VC, DN held |
|---|---|---|---|---|
| tt, 27 °C, 1.8 V | 00 / 01 / 10 | 0.611 / 0.858 / 1.060 V | +27 / +123 / +95 mV | -26 / -67 / -140 mV |
| ss, -40 °C, 1.71 V (res high) | 00 / 01 / 10 | 0.609 / 0.855 / 1.056 V | +44 / +344 / +173 mV | -35 / -164 / -343 mV |
| ss, 105 °C, 1.71 V (res high) | 00 / 01 / 10 | 0.612 / 0.860 / 1.063 V | +52 / +149 / +85 mV | -44 / -116 / -124 mV |
| ff, -40 °C, 1.89 V (res low) | 00 / 01 / 10 | 0.608 / 0.855 / 1.056 V | +15 / +38 / +107 mV | -15 / -31 / -102 mV |
| ff, 105 °C, 1.71 V (res low) | 00 / 01 / 10 | 0.598 / 0.840 / 1.038 V | +30 / +64 / +60 mV | -29 / -54 / -68 mV |

The same deck with no flop forced reads VCP 0.02 mV from VHOLD at tt. The worst offsets come at
ss, -40 °C, where the hold switch, a transmission gate, sits in its dead band near mid-rail.

The band search then counts the ring at the offset levels. At ss, -40 °C, 1.71 V the ring deck
(band 0, VBR current 19.76 µA as the bias gives there) runs at these rates:

| VC | 0.5735 V | 0.6087 V | 0.6524 V | 0.6916 V | 0.7136 V | 1.0564 V | 1.2293 V |
|---|---|---|---|---|---|---|---|
| band 0 | 704.8 MHz | 735.4 MHz | 772.8 MHz | 805.0 MHz | 821.5 MHz | 974.8 MHz | 1003.6 MHz |

At 100 MHz the CKD count spread between VL and VH over 64 periods is (f(VH) - f(VL)) / 12.5 MHz.
With correct levels it is 19, which the ICP table maps to code 3. With DN held it is 9 (code 6,
2.5 times the pump current), and with UP held it is 18 (code 4). The search's binary step at VM
is also made at 0.692 V or 1.200 V in place of 0.855 V. With UP held the level read as VH is
1.229 V, past the 0.5 to 1.2 V control range, so a band can be accepted whose lock needs VC
above 1.2 V. Containment did not fail in the cases run (band 0 still reaches 833.5 MHz at
0.938 V at ss, 105 °C, and band 15 at ff, 105 °C, 1.89 V reads 637.5 MHz at the UP-held low
level of 0.630 V). The loop and model benches were not run with a held flop, so the effect of the
wrong ICP code on bandwidth and peaking is not shown here.

The hold start-up bench (pumpstart) starts every node at 0 V with uic, where the simulator's flops
come up cleared, so it cannot reach this state. The design note "PFD: window gate and reset
release at the slow corners" (section Power-up) names the state and says that it was not
simulated.

**Reproduce.** `build/rv/pwr_ss_-40_u1k.sp` (UP held, HLEV 01, ss, -40 °C, 1.71 V) and the other
`pwr_ss_-40_*k.sp` decks use a 200 µA kick into the flop's slave node. The `pwr_<corner>_*.sp`
decks set the same node with `.ic`, and `build/rv/pwr_all.txt` holds their results. Run
`cd build/rv && nice -n 10 ngspice -b pwr_ss_-40_u1k.sp`. The deck generator is
`CN=u1 H1=0 H0=vdd FF=xfu python3 mkpwr.py ss high high -40 1.71 NAME`. The PFD alone is
`pfdpwr_ss.sp` and `pfdpwr_tt.sp`. The ring points are `ring_ss40_b0.sp`, `ring_ss40_b0b.sp`,
`ring_ss105_b0.sp` and `ring_ff105_189_b15.sp` (logs beside them).

**Severity.** High. The calibration that sets BAND and ICP is made at wrong control voltages
whenever a flop powers up set, and no bench can show it.

**Suggested fix and test.** Hold the detector in reset while INJ is low (the logic's own signal,
low through settle and search), or while HOLD is high, so that the first window after ALIGN meets
cleared flops. Add a pumpstart case with each detector flop forced set at power-up and each HLEV,
and require VCP within 10 mV of VHOLD as the row does now.

## R6-1a: the low level's mismatch leaves 80 MHz in no band at ff, 105 °C, 1.89 V

**Case.** The low hold level must keep band 15 under 640 MHz at ff at every temperature and
supply. At ff (res low), 105 °C, 1.89 V the nominal cell gives VL 0.6079 V and a VBR current of
20.20 µA, and the ring deck runs band 15 there at 623.0 MHz, 17 MHz under the limit. At 0.6303 V
it runs at 637.5 MHz, so the margin is about 26 mV of VL. Forty seeds of the kit's mismatch models
(the ff transistor parameters with MC_MM_SWITCH=1 as in the kit's ff_mm section, low
resistors, `.option seed` 1 to 40) give VL 0.6090 V with σ 14.7 mV (0.5789 to 0.6436 V)
and a VBR current of 20.21 µA with σ 0.48 µA. Three seeds put VL above 0.634 V. The ring deck
with the nominal ring at two of them gives:

| seed | VL | VBR current | band 15 at VL |
|---|---|---|---|
| 23 | 0.6436 V | 21.26 µA | 653.9 MHz |
| 24 | 0.6366 V | 20.55 µA | 644.2 MHz |
| nominal | 0.6079 V | 20.20 µA | 623.0 MHz |

For these parts no band contains 640 MHz between the hold levels, and the search fails at 80 MHz.
The ring's own mismatch is not included and can only widen the spread. The σ agrees with the
16.5 mV at tt in the design note "bias: the constant-gm current moved 0.66-1.58x over
temperature" (section Still open), which lists mismatch as in no row.

**Reproduce.** `cd build/rv && python3 mm.py ff low 105 1.89 40` (output `mm_ff105_189.txt`), then
`python3 mkring.py ff low 105 1.89 21.262 15 ring_ff105_s23 0.6436 && nice -n 10 ngspice -b
ring_ff105_s23.sp` and the same with `20.55 15 ring_ff105_s24 0.6366`.

**Severity.** High for the parts concerned (no lock at 80 MHz), about 5 % of parts at this
condition going by the 40 seeds.

**Suggested fix and test.** Reduce the level's spread (the note's L = 4 ladder copies gave 12.7 mV
at tt) or place VL lower with its 3σ counted, and add a row that takes VL and the VBR current at
+3σ at ff, 105 °C, 1.89 V into the ring's band 15 check.

## R6-1b: the summed current follows the resistor corner at the crossings

**Case.** Both loops set a current as a voltage over a res_generic_nd (n VT ln 8 / RP and
VGS / RC), so every output current goes as 1/R. A scratch operating point of one 0.5/620 resistor
at 27 °C reads 143.9 kΩ nominal, 158.3 kΩ high and 129.5 kΩ low, about ±10 %, not the ±6 % that
the design note "bias: the constant-gm current moved 0.66-1.58x over temperature" gives (section
Fix). At the sign-off corners the slow transistors come with high resistors and the fast ones with
low resistors, and the falling loop's VGS moves the same way as R, so the two cancel. At the
crossings of passives against transistors they add. The hold
levels are I·R and hold, but IREF and VBR do not.

| condition (resistor and capacitor corner) | IREF | VBR current | VL / VM / VH |
|---|---|---|---|
| ss, res low, -40 °C, 1.71 V | 24.20 µA | 24.42 µA | 0.613 / 0.861 / 1.063 V |
| ss, res low, -40 °C, 1.89 V | 25.51 µA | 24.98 µA | 0.624 / 0.877 / 1.083 V |
| ss, res low, 105 °C, 1.89 V | 24.59 µA | 24.95 µA | 0.627 / 0.882 / 1.089 V |
| ff, res high, 105 °C, 1.71 V | 16.21 µA | 16.05 µA | 0.593 / 0.833 / 1.029 V |
| ff, res high, -40 °C, 1.71 V | 16.61 µA | 15.98 µA | 0.594 / 0.835 / 1.031 V |
| sf, res high, -40 °C, 1.71 V | 18.15 µA | 17.54 µA | 0.5747 / 0.808 / 0.997 V |
| fs, res low, 105 °C, 1.89 V | 22.78 µA | 22.88 µA | 0.646 / 0.908 / 1.1209 V |

IREF misses bias_iref (16 to 24 µA) at three ss, res-low points, and sits 0.21 µA above its floor
at ff, res high, 105 °C, 1.71 V. VL misses its 0.58 V floor at sf, -40 °C, 1.71 V, and VH exceeds
its 1.12 V ceiling at fs, res low, 105 °C, 1.89 V. The VBR current spans 15.98 to 24.98 µA over
the 40 points (tt, ss, ff, sf and fs, each with both resistor corners, at -40 and 105 °C and 1.71
and 1.89 V), so the ring bench's ideal 20 µA source does not stand for it there. The ring points
run at the two skew corners kept their margin (band 15 at VL 592.2 MHz at fs, res low, 105 °C,
1.89 V with 22.88 µA, and band 0 at VH 972.9 MHz at sf, res high, 105 °C, 1.71 V with 17.70 µA),
so no loss of range is shown. The pump at 25.5 µA of IREF was not run.

**Reproduce.** `cd build/rv && python3 sweep.py ss,ff,sf,fs,tt` (output `sweep.txt`). The ring
points are `ring_fs105_b15.sp` and `ring_sf105_b0.sp`.

**Severity.** Medium. Rows are missed at the crossings of passives against transistors, and neither
the design note nor the pending list names them.

**Suggested fix and test.** Add ss with low resistors and ff with high resistors to the
bias_iref_range conditions, or list the misses. A current that must hold against the resistor
corner needs a reference that does not go as 1/R (or a trim). The hold levels already cancel R.

## Checked with no fault found

| check | result | run |
|---|---|---|
| Falling loop headroom at ss, -40 °C, 1.71 V | MPC1 has VDS 0.292 V against VDSAT 0.159 V (133 mV to spare) with high resistors, 98 mV with low resistors. MNC2 has 0.274 V against 0.083 V. The least over the sweep is 52 mV at fs, res low, -40 °C, 1.71 V. | `op_ss_hi_m40.sp`, `sweep.txt` |
| IREF mirror headroom | MNI keeps 70 mV over VDSAT at the worst point (sf, res low, -40 °C, 1.71 V), 116 mV at ss, -40 °C, 1.71 V. | `sweep.txt` |
| Start-up, seven conditions | ss and ff with both resistor corners at their hot or cold extreme, fs res low at -40 °C, sf res high at -40 °C, and tt. At each: ramps of 10 µs, 100 ns and 1 ms from 0 V, ramps from a settled 0.4, 0.7, 1.0 and 1.3 V, ramps from the zero state held by `.ic` at 0.6, 0.9 and 1.2 V, and dips to 0.9 V and 0.6 V for 14 µs. Every run ends at its operating point. The worst is 0.8 % low 30 µs after the 100 ns ramp (ss, res high, -40 °C, 19.94 against 20.10 µA). Both start-up sense nodes end under 19 mV. | `python3 start.py "COND"`, `start_all.txt`, `start_ss40.txt` |
| Loop stability | A 1 µA, 200 ns current pulse out of PGC or PGP, or 0.5 µA out of NGP or Y, at eight conditions. The deviation of IREF is under 2e-8 µA from 3 µs on (the pulse ends at 1.2 µs), with no sustained oscillation. A 0.5 fC impulse into Y gives a second extremum of 0.30 to 0.35 of the first at -40 °C and 0.15 to 0.26 at 27 and 105 °C, and the third is under 0.06 of the second. | `step_all.txt`, `yk_*.sp`, `ystep_*.sp` |
| Bias bench coverage of start-up | With the falling loop's start device (MSC3) removed from a copy of the cell, the bench prints started 0 at tt, ss, -40 °C and ff, 105 °C (48 to 66 % deviation). With the rising loop's (MSP3) removed it prints 0 at tt and ss, -40 °C, and 1 at ff, 105 °C, where the loop starts from leakage. | `bench_no*start_*.sp` |
| Ring deck against the designer's figures | Band 0 at VH reads 974.8 MHz at ss, -40 °C and 852.2 MHz at ss, 105 °C, against 975.4 and 852.3 MHz in the design note's ring table. | `ring_ss40_b0.log`, `ring_ss105_b0.log` |
| Gated clock node when WIN is low | WIND is driven through an always-on transmission gate whose gates sit at the rails, so it never floats and shares no charge. The gated REF clock stayed under 1.1 mV through 19 REF edges with WIN low. | `pfdpwr_ss.sp`, by reading the cell |
| Both detector flops set at power-up | BOTH rises, RD2 resets both, and DONE stays cleared because WSD is low. Read from the cell, not simulated. | the cell |

## Not checked

- The loop, model, div, inject, deadzone, pfd and pfdearly benches were not run. The effect of a
  wrong ICP code (R6-2a) on bandwidth and peaking is therefore not shown.
- A REF edge arriving while WIND crosses the AND gates' threshold, and a WIN that falls and rises
  again within the stretch and the clkdlybuf4s50 pulse (about 1.9 ns at ss, -40 °C), for instance
  at ALIGN's release, were not simulated.
- The drawn and extracted pump was not used; the decks of R6-2a use the schematic pump.
- The bias's supply rejection was read only at DC (the VBR current rises from 19.76 to 20.21 µA
  between 1.71 and 1.89 V at ss, -40 °C). No AC or transient supply noise was run.
- Mismatch was run at ff, 105 °C, 1.89 V only, for the bias block only.
- EN toggled with the supply up, and HOLD low at power-up (a register override), were not run.
