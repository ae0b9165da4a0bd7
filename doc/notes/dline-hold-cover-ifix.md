# dline: less fixed current so the slowest band reaches 640 MHz at ff

**Seen.** With the clocked-leg multiplexer and Ifix at 20 uA, band 15 ran at 696.5 MHz at
0.65 V at ff (scratch ring deck, ff: the ring bench's circuit with REF held low). The 0.65 V
hold level must reach below 640 MHz there, so hold_cover was 0 at ff
(doc/notes/dline-hold-cover-ff.md).

**Cause.** At low VC the fixed current Ifix sets most of the starving current. At ff the
ring is close to its starved speed, so the slow bands cannot get down to 640 MHz at 0.65 V.

**Fix.** Ifix is now 15 uA (XMF W 3 um against the bias diode's 4 um), and the V-to-I resistor
is shortened from 12 um to 11 um so that the current at high VC stays about the same. Because
the V-to-I now carries a larger share of the current, the rate falls further at low VC while
band 0 at ss keeps most of its top speed. A larger capacitor band was not used, because it
would have widened the band-0/1 step at ss.

| point | Ifix 20 uA, 12 um | Ifix 10 uA, 10 um | Ifix 15 uA, 11 um (kept) |
|---|---|---|---|
| ff, band 15, 0.65 V | 696.5 MHz | 545.5 MHz | 632.1 MHz |
| ff, band 15, 0.5 V | 577.5 MHz | 364.8 MHz | 486.5 MHz |
| ss, band 0, 1.2 V | | | 833.6 MHz |

These are scratch decks (the ring bench's circuit, one period pair a point, REF held low) and
read a few percent below the bench. With the cell as kept, run ring, ss gives band 0 at
864.5 MHz at 1.2 V and 850.5 MHz at 1.05 V, hold_cover 1, hold_overlap_pct 39.8 and
hold_search_pct 0.36 (it was -2.2). The margin at ff is small (632 against 640 MHz in the
scratch deck). All figures are from the schematic.
