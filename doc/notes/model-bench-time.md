# Model: the bench ran past its 15 minute time-out

**Seen.** With the cells as of 05:29 UTC (div8) and 05:08 UTC (pfd), the model bench ran to
the end at tt in 479 s (run model, tt, out build/work/model2/base_tt). The next version, which
added the EARLY, WIDE and lost-REF decks and ran every ICP code, was stopped by signoff after
15 minutes (run model, tt, out build/work/model2/new_tt). Its decks took these times on a
machine with a load average of about 9:

| deck | what it held | wall time |
|---|---|---|
| pump | 19 pumps and 4 bias blocks, one operating point at each of three VCP values | 147 s |
| ring | 15 ring points, one transient each | 174 s |
| window | ring, counter and PFD over four reference periods | 82 s |
| charge | 4 copies of PFD, pump and filter over 4.2 ns | 215 s |
| flags | 20 PFD copies over 4.4 ns | not finished after 5 minutes |

**Cause.** Every operating point that holds a pump costs about 30 s, however few pumps it holds,
and a DC sweep is no cheaper. Every ring point is an operating point of the ring, counter and
bias block. A PFD copy costs about 4 s per simulated nanosecond (scratch deck of one copy,
4.5 ns, 18 s). The charge deck's lost-REF copy stretched every copy's run to 4.2 ns.

**Fix.** The bench now runs these decks:

| deck | what it holds |
|---|---|
| bias | the three hold levels and a pump on its own bias block, one operating point |
| pump | every ICP code both ways at 0.85 V and ICP 3 at 0.5 and 1.2 V, each on its own VCP source, one operating point |
| ring | bands 0, 1, 2, 4 and 8 at VM, bands 0 and 15 at VL and VH |
| window | six reference periods, the last two saved |
| charge | 3 copies over 2.2 ns after the edges |
| flags | 6 PFD copies over 2 ns after the edges |
| lost | one PFD copy, REF 1 ns after the window's close |
| timeout | the counter alone with a stalled ring's phases |

The other ICP codes follow ICP 3 over the control range, because the DAC scales the pump's
reference side alone. Every band's frequency is built from the ring points. The period is
linear in each band bit, and at VL and VH the band capacitors' share of the period scales by
one factor. On the 15-point run at tt, the 16 bands at VL and VH built from bands 0 and 15 came
within 0.7 MHz of the bands built from five basis bands at each level. The filter's ground
current nets to zero once the pulses end, so the charge copies stop 2.2 ns after the edges.

A flags deck of 12 PFD copies still took 333 s at ff and 363 s at ss (runs model, ff and ss,
out build/work/model2/ff2 and ss3), so its scans were cut to four EARLY copies and two WIDE
copies.
