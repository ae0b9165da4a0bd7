# Model: the charge slope depends on how the counter's window ends a comparison

**Seen.** The model bench measures the charge of one comparison on the PFD, pump and filter at
ICP 3, TRIM 0 and VCP 0.85 V, with WIN timed as the injected ring's counter makes it. Scratch
runs of model/characterise.py at tt gave these slopes of charge against REF's lead:

| cells (pfd.spice as of) | window (ahead of FB, fall) | slope, UP / DN side | at zero offset |
|---|---|---|---|
| 03:48 UTC | 291 ps, 323 ps after the later edge | 1.53 Iup / 1.68 Idn (+-15 ps), 1.56 / 1.79 (+-5 ps) | -2.94 fC, UP 210 ps, DN 227 ps |
| 03:48 UTC | the deadzone bench's: 300 ps, 700 ps after | 0.92 / 0.92 (+-5 ps) | -1.74 fC, UP 456 ps, DN 467 ps |
| 04:50 UTC | 206 ps, 334 ps after FB | 0.91 / 0.91 (+-15 ps) | -1.68 fC, UP 457 ps, DN 468 ps |

Iup and Idn are 65.8 uA at ICP 3 (run model, tt).

**Cause.** With the first PFD the counter's window cut both pulses to about 220 ps, before
the detector's own reset, as in the first loop review (R3-1). The slope and the offset that
the loop saw then differed from the deadzone bench's. The PFD as of 04:50 UTC ends its
pulses by its own reset, about 460 ps after the edges, inside the window.

**Fix.** None needed in the model: it takes the slopes and the offset measured with the
counter's window at each corner, so its G follows the cells as they are.
