# Loop: at ss the quarter-period step leaves the loop in a slip cycle below 0.5 V

**Seen.** Loop bench at ss (cells as at commit 9a31b6c, benches/loop.py as committed with this note: band 0,
lock voltage 0.645 V, TRIM -10, VC preset at hold level 00, 0.62 V). The quarter-period step
(REF late by 2.5 ns) held the ring in the window for the whole delay and the PFD pumped DN for
it; by 88 ns VC was at 0.496 V. From there every other reference period was a slip (the ring
stalled for a whole period, one output edge in it) and the next one was slow (FB 1.29 ns after
REF), and VC kept falling by about 0.3 mV a period to 0.471 V at 568 ns: locked = 0, and the
measurement stopped on a reference period with no clock edge (run loop, ss).

**Cause (partly traced).** A REF-late step inside the window is read linearly: DN for the whole
delay, about 160 fC into 1 pF. At ss, band 0 near the bottom of its range, that moves the ring
more than a reference period's worth of window, and the loop enters the slip cycle. A slipped
window gives UP of about a (pfd bench, slip_net_ps 189 ps at ss), so the cycle should climb out;
here its net charge over two periods is slightly negative. Which comparison gives the DN was not
traced.

**Fix.** Not made. Open in signoff/pending (lock_corners). Directions: bound the DN side of the
window (as the architecture's DR-3 does for the early side), or a smaller pump current at ss
(the ICP code from the band search's kappa, DR-9), and a bench case that starts the loop in
the slip cycle at each corner.
