# cp: the drawn pump steered no charge, its switch drivers' inner nets were too heavy

**Seen.** The pumpcharge bench on the extracted pump gave a charge gain of 0.049 at tt against
0.751 on the schematic (runs pc/ext2_tt and pc/sch_tt). The charge of a comparison was about
+0.3 fC whatever the offset. In a one-copy run of the same deck at tt, the VCP switch's nfet
gate (NU1) never left 0 V, the driver's first node (GU1_ON) reached only 1.39 V and its
second node (GU1_OB) swung between 1.25 and 2.01 V. DRC and LVS were clean, so the wiring was
right and the loads were not.

**Cause.** In layout/cp.py every net with pins in two channels got a met4 column on the
spine at the right of the cell. A driver's ON net joins the drain of its input stage to two
gates, and its OB net a drain to a gate, and drains and gates leave a row on opposite sides, so
both nets reached the spine. The extraction put 71 fF on GU1_ON and 64 fF on GU1_OB (each net's
total), 28 fF of it between the two. The input stage (N 0.42 / P 2.0 um) and the middle stage
of cp_gate were sized for a few fF.

**First attempt.** A met4 column of its own among each such net's pins, in place of the spine
column. ON fell to 26 fF and OB to 22 fF, 7 fF between them, but the stubs still crossed rows
18 um tall and channels of up to 39 tracks (203 um of wire on ON). The drivers then took about
480 ps from UPB to NU1, longer than the PFD's pulse: the charge gain became 1.74 at tt with
-5.6 fC at zero offset, and GU2's switch never turned (scratch run pc/dbg_tt, extraction of
that attempt; runs pc/ext3_tt, ss, ff).

**Fix.** Each driver is now one CMOS cell (Row.driver in layout/cp.py): its four inverters
side by side, NMOS below and PMOS above in an n-well of their own, each gate one poly finger
through both, drain pairs joined by met1 columns, and ON and OB on two li1 lines in the gap
between the diffusions. Only IN, NG, PG and the rails reach a channel, and the driver and
switch rows stand apart from the buffer's rows, so NG and PG cross no 18 um row. Extracted:
ON and OB 1.5-2.0 fF, the switch gates 5-9 fF (were 11-17), UP, UPB, DN and DNB 1.1-1.8 fF
(were 32-50). The charge gain became 0.839 / 0.825 / 0.834 at tt / ss / ff (runs pc/ext4_tt,
ss, ff), met. Two faults remained and are in doc/notes/cp-layout-gate-skew.md.
