# Ring: 80 MHz contained in no band at ff, although ring_hold_cover is met

**Seen.** The ring bench's ring_hold_cover reads 1 at tt, ss and ff (run A): the union of the
bands' ranges between 0.65 and 1.05 V covers 640-800 MHz. The model bench at ff finds no band
that contains 80 MHz (640 MHz) between the hold levels: band 15, the slowest, counts 68 to 96
CKD edges over 64 reference periods between them, against the 64 that 80 MHz needs (runs M,
ff). The model bench then stops, so the model's rows have no value at ff.

**Cause.** The ring bench holds VC at 0.65 and 1.05 V. The bias generator's ladder follows the
supply, and at ff (1.89 V) it gives 0.680 and 1.105 V (bias_vhold_low and bias_vhold_high, run
A), which is where the logic's band search measures the bands. Band 15 at 0.680 V runs at about
680 MHz at ff, above 640 MHz.

**Fix.** None yet. Either the slowest band must reach below 640 MHz at 0.68 V at ff (more
capacitance in band 15, or less fixed current in the V-to-I at ff), or the lowest hold level
must not follow the supply. Both move the ring bench's rows (range_high at ss, ring_hold_overlap)
and every later run, so they wait for the next pass over the delay line. The ring bench should
then hold VC at the bias's own levels for the corner, so that ring_hold_cover reads what the
model reads.
