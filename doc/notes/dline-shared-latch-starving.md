# dline: a latch sharing the stage's starving devices stalled the ring

**Seen.** First cut of the delay stage: the two main inverters and the cross-coupled latch
of each output drew from one head (VBP) and one foot (VBN) device. Scratch ring deck at tt,
VC = 1.2 V, band 0, SELB released at 0.3 ns: the ring made one edge and stopped, with D3's
outputs parked at 0.55 V and 1.18 V and D3's foot node at 0.80 V.

**Cause.** With one current-limited pull-up and one current-limited pull-down per output,
the input inverter and the latch fight through devices that carry the same mirrored
current, so neither side wins and the output settles mid-rail.

**Fix.** The latch inverters have their own head and foot devices at a quarter of the main
ones' ratio (W 8/4 against 32/16, same L and bias), so an input edge always overpowers the
latch. The same scratch deck then ran free (716 MHz at the sizes of that time; later sizes
are in the cell).
