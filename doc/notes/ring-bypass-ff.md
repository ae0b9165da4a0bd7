# ring bench: device bypass shortened the ring's period at ff

**Seen.** Run CA (`.ci/run` on dabfba8) stopped the ring bench at ff at its 90-minute time-out.
Run alone with a 150-minute time-out (scratch run RF1, `signoff sim signoff/gavotte.toml ring
--corner ff -j 1` on dabfba8), it ended in 47 minutes, but every ring row at ff read no value:
the first tap run (band 15 at the low hold level) ended before PH0's fifth rise. In that run the
ring's period was 1664-1683 ps, where the band point before it had read 1388 ps (REF low) and
1478 ps (REF high) at the same control voltage. RF1 also read hold_cover 0 at ff: band 15's
middle point came out at 894 MHz.

**Cause.** The band points ran with `option bypass=1`, the tap runs without it. In a scratch copy
of the deck at ff (rop/k0, k1, k2: band 15, VC at the middle hold level, REF low) the ring's
period read 1131.6 ps with bypass and a 22 ps step, 1217.7 ps without bypass at the same step
and 1214.9 ps without bypass at a 2.2 ps step: the bypass, not the step, took 7 % off the period.
The bench's earlier reading, 0.05 % on average at tt, no longer holds at ff on these cells.

**Fix** (benches/ring.sp): no device bypass in the band points. Scratch runs RF3 (ff), RT and RS
(tt, ss), the bench on dabfba8 with this change:

| figure | RT tt | RS ss | RF3 ff | run CA (with bypass) tt / ss | run BA ff |
|---|---|---|---|---|---|
| range_low (MHz) | 417.27 | 344.25 | 489.83 | 417.34 / 344.58 | 490.5 |
| range_high (MHz) | 1163.83 | 864.47 | 1579.19 | 1163.91 / 864.60 | 1579.2 |
| band_overlap (%) | 86.11 | 69.60 | 93.49 | 85.89 / 69.36 | 93.4 |
| hold_cover | 1 | 1 | 1 | 1 / 1 | 1 |

Without bypass band 15's periods with REF high and low agree within 1 % at ff (band 14 at the
middle level 1183.3 / 1178.2 ps, against 1101.5 / 1087.6 ps with it), and the ff figures return
to run BA's. The bench costs about 10 % more.
