# cp: diffusion too far from its tie in the first layout

**Seen.** Magic's full rules failed the first layout of the pump on LU.3 (30 places, P-diff more
than 15 um from an N-tap) and LU.2 (7 places, N-diff from a P-tap). The KLayout deck passed.

**Cause.** XMPO was drawn as two islands of 31 fingers (46 um each) with ties only at their
ends, and the ties were 1 um tall. Beside the 18-um fingers of XMNO the far end of each finger
lay more than 15 um from the tie even though the tie stood next to it.

**Fix.** Ties are now as tall as the tallest device of their row, and a tie is placed before any
island that would end more than 14 um from the last one. XMPO is drawn as eight islands of 7 or
8 fingers with a tie between each pair. Both decks now report no violation.
