# PFD: at ff a REF more than about 110 ps late is not compared

**Seen.** Run CA (`.ci/run` on a clean clone of dabfba8, the kit's cells as laid out, the PFD
with self-holding input gates), loop bench at ff: after the 100 ps phase step the transistor
loop's error runs -100.4, +66.8, +166.6, +141.1 ps against the model's -100.0, +21.5, +24.9,
+18.6 ps, so model_agreement reads 141.67 % and loop_gain_agreement 46.41 % at ff (4.51 % and
5.28 % in run BA, on the kit's plain netlists and the PFD before). At tt and ss both rows are
met in the same run (4.03 / 17.42 % and 4.35 / 4.82 %).

Read from the step run's waveforms (tran_step, ff): in the first period after the step REFO
rises 113.0 ps after FBO; DN rises and runs alone for 669 ps, and UP never rises. Every other
period has both pulses, about 510 ps each. The lone DN puts in about six times the net charge of a
113 ps comparison, VC drops by 17.7 mV in that period and the loop overshoots.

The inject bench at ff in the same run shows the same limit: at 800 MHz a REF 125 ps after the
zero offset gives a lone DN of 673.8 ps, and at 640 MHz one 156 ps after it a lone DN of
631.6 ps.

**Cause, as far as traced.** Each input gate holds its own output while its input is high
(REFG = REFO & (WIND | REFG)). The hold takes effect only once REFG has risen, so WIND must still
be high for the gate's delay after REFO rises. At ff WIN falls about 161 ps after FB at the PFD
with REF late (the model's window deck, run M2), so a REF 113 ps late leaves WIND about 48 ps
past its edge, and the gate loses the race: REFG never rises, the REF flop is not clocked and DN
runs until the stretched window ends it. In a scratch copy of the model's charge deck at ff the
same gate gave whole pulses with the window closing 99 ps after the edges, where the plain AND
before it gave none (doc/notes/pfd-kit-cells-as-laid-out.md), so the PFD before this gate, with
the kit's cells as laid out, would lose such a REF as well. The late-REF cut that ends WIN is one
inverter after p7d (doc/notes/div8-window-after-natural-edge-ss.md), which keeps b short at ff
(div_b_minus_a). The model's window rule takes WIN's fall as the limit and so treats a 113 ps
late REF as compared. Not traced: the least time WIND must stay high after REFO at ff (between
48 and 99 ps by the two runs), and the two extra edges of offset_edges at ff (windows 8, 8, 8,
1, 7 at 800 MHz).

**Fix.** None yet. Either the window must stay open at ff for REF's lateness plus the gate's
delay, or the model's window rule must take the gate's capture limit. Listed in
signoff/pending (model_agreement, loop_gain_agreement and offset_edges at ff).
