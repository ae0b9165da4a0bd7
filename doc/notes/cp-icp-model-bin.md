# cp: a DAC mirror landed in a kit bin with a negative Vsat

**Seen.** A cut of the new ICP DAC used 2/1.15 fingers (XMPS2 w=6 nf=3). The pump bench ran
without a message and gave plausible currents (run pump, tt). A scratch copy of the same deck,
run by hand outside the bench folder, stopped at the first operating point:
`Fatal: Vsat at current temperature = -137075 is not positive` for the model
`pshort_model.12` of `m.xcp.xmps2.msky130_fd_pr__pfet_01v8`.

**Cause.** The kit bins pfet_01v8 by total width and length. Bin 12 covers 5-7 um and L 1-2 um,
and its interpolated Vsat is negative near L = 1.15 um at 27 C. The sign-off's `.spiceinit`
sets `ng_nomodcheck`, so the bench skips the check and simulates the device with that value.

**Fix.** Every DAC mirror is now 8 um wide or more (4 um fingers at L = 1.7, the bin of XMPI
and of the main PMOS). The whole pump cell now loads without a fatal check in scratch decks at
tt, ss (105 C and -40 C) and ff (-40 C). The other cells were not checked this way.
