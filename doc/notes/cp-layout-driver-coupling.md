# cp: the drawn pump steers no charge, its switch drivers' inner nets are too heavy

**Seen.** The pumpcharge bench on the extracted pump gives a charge gain of 0.049 at tt against
0.751 on the schematic (runs pc/ext2_tt and pc/sch_tt). The charge of a comparison is about
+0.3 fC whatever the offset. In a one-copy run of the same deck at tt, the VCP switch's nfet
gate (NU1) never leaves 0 V, the driver's first node (GU1_ON) reaches only 1.39 V and its
second node (GU1_OB) swings between 1.25 and 2.01 V. DRC and LVS are clean, so the wiring is
right and the loads are not.

**Cause.** In layout/cp.py every net with pins in two channels gets a met4 column on the
spine at the right of the cell. A driver's ON net joins the drain of its input stage to two
gates, and its OB net a drain to a gate, and drains and gates leave a row on opposite sides, so
both nets reach the spine. The extraction puts 71 fF on GU1_ON and 64 fF on GU1_OB (each net's
total), 28 fF of it between the two, 23 fF between GU1_ON and GU2_OB and 18 fF between GU1_OB
and GD2_ON. The input stage (N 0.42 / P 2.0 um) and the middle stage of cp_gate were sized for
a few fF. The gate nets themselves were brought down to 11-17 fF
(doc/notes/cp-layout-gate-wire.md), but ON and OB were not looked at.

**Fix.** Not made yet. ON and OB must be wired inside each driver island on li1 or met1, from
drain to the neighbouring gates, so that neither reaches a channel. Until then the gavotte
benches keep simulating the pump's schematic.
