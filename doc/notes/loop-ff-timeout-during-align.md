# Loop: at ff the select time-out fires during ALIGN and injection never starts

**Seen.** Loop bench at ff (cells as at commit 9a31b6c, benches/loop.py as at a8fa2d2): after the
run the ring ran free at about 900 MHz with no injection and VC stayed at the hold level
(0.899 V). A scratch copy of the ff loop deck, 80 ns with the select counter's nodes written,
shows the order. ALIGN rose at 11 ns and the aligned ring stalled between reference edges (one
ring cycle a reference period: PH0 at 15.4, 25.4 and 35.4 ns). The select time-out latch TO set
at 35.5 ns, before AL released at 36.1 ns. TO then held SEL low for the rest of the run: it
clears only while INJ and ALIGN are both low.

**Cause.** The time-out's capacitor is discharged by PH2 alone. While ALIGN holds the ring to
REF, PH2 is high for one short ring cycle a reference period, which does not empty the
capacitor, so the charge builds up over the aligned stalls. At ff the time-out is shortest:
15.9 ns on the div bench, from a running ring. So it fires during ALIGN's second reference
period.

**Fix.** Not made in this cut; open in signoff/pending (lock_corners). The select counter should
hold the time-out discharged (or disabled) while AL forces the window, which is a stall by
design, and the div bench should run ALIGN at every corner. That bench case was not run; see
the DR-2 item in signoff/pending.
