# cp: the three-switch stack of ICP step 7 starved its mirror at ss, -40 C

**Seen.** Scratch operating points of the new DAC at ss, 1.71 V, -40 C, VCP = 0.5 V: code 7
gave 85.0 uA against 69.9 uA at code 6 (a 1.22x step, the others 1.33-1.36x). Node IS7 sat at
1.655 V, leaving XMPS7 55 mV of Vsd.

**Cause.** Step 7 closes only when all three ICP bits are high, through three nfets in series
(8/0.15 each then). Each device above the lowest has its source raised by the drops below it,
and at ss, -40 C the 0.93 V of Vgs left the stack near saturation at 26 uA. This is the same
failure as cp-icp-switch-ss.md, on a stack instead of a single switch.

**Fix.** The stack of step 7 is 24/0.15 per device and the two-high stack of step 6 is
16/0.15. Same deck after the fix: code 7 at 92.8 uA, 1.33x code 6 (before the top step was cut
to 11 fingers).
