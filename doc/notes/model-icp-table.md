# Model: ICP chosen by a table the chip does not have

**Seen.** With the pump-mirror fault applied (tests/faults/cp_mirror_quarter.patch, a quarter of
the pump current at every code), the model bench at tt still met bandwidth_min: every reference
moved to ICP 7 and the least bandwidth was 2.30 MHz (scratch run fq_tt, `signoff sim
signoff/gavotte.toml model --corner tt` on a patched copy of commit ed96058). The fault could not
be aimed at a model row.

**Cause.** The model's characterisation derived its ICP thresholds at each corner from the pump
currents it had just measured (`sampled.icp_thresholds`), so it picked the code that this
corner's pump would want. The logic has one fixed table, IcpThresh in rtl/mdll_logic.sv
(47, 35, 26, 19, 14, 11, 8 on the CKD count spread), and the loop bench already used it. The
model's bandwidths were therefore those of a chip that recalibrates its ICP table at every
corner.

**Fix.** The characterisation reads IcpThresh from the RTL (`characterise.logic_icp_thresholds`,
which fails on a missing or garbled parameter) and logs beside it the table that the corner's
pump would want. The mirror fault now moves bandwidth_min at tt to 0.91 MHz (scratch run
fq2_tt, the same patched copy with this change), and the fault judges bandwidth_min again.

**What it costs.** At ss the logic's table gives ICP 6 where the derived one gave 7, so the
least bandwidth at ss falls from 1.54 to 1.20 MHz (runs w/m_ss and w/m2_ss, model bench at ss
on commit 342b020's cells, before and after this change). The corner's own table there would be
106, 78, 57, 43, 32, 24, 18: the pump's UP charge slope at ss is 0.218 of Iup against 0.726 on
the DN side (doc/notes/pfd-early-cold.md and the pending row bandwidth_min), so the loop gain at ss
is a third lower than the table expects. The table itself was derived at tt and still matches
tt (50, 37, 27, 21, 15, 12, 9 with the present pump, run model_tt of the bias block's branch).
