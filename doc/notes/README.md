# Design notes

One failure a file: what was seen, its cause and its fix, each with the run that showed it
("run X, corner" is `signoff sim signoff/gavotte.toml X --corner corner`; "scratch" decks are
copies of a bench run by hand). Circuit figures come from the transistor schematics with
junction areas and estimated wire loads, except in the `cp-layout-*` notes, which say where a
figure comes from the drawn and extracted pump. From the notes `div8-window-after-natural-edge-ss`,
`div8-hold-slow-ff`, `pfd-kit-cells-as-laid-out`, `acquire` and `div8-align-release-lost-edge` on, the kit's standard cells in
the PFD, select counter and delay line are their C-only extraction of the kit's layout; earlier
notes simulated them from the kit's plain netlists. Figures of the sampled loop model (the `model-*`
notes and the logic's notes) say so.

A later note on the same block supersedes the "Fix" of an earlier one where they disagree:
`dline-mux-clocked-legs` follows `dline-mux-ref-level`, `dline-tap-dummy` follows
`dline-tap-loads`, `dline-hold-cover-ifix` follows `dline-hold-cover-ff`, 
`model-flags-source-edges` follows `model-early-no-flip`, `dline-ref-shift-replica-kick` follows
`dline-mux-clocked-legs`, `dline-tap-diff-leg-edges` follows `dline-tap-dummy`,
`bias-hold-ladder-ff` follows `ring-hold-cover-ff-levels`, `bias-temperature` follows
`bias-hold-ladder-ff`, `model-charge-table` follows
`model-charge-slope`, `div8-selb-from-ph0` follows `div8-select-margin-ss`, `pfd-early-cold` follows
`pfd-early-hold-pair` for the hold pair's clear and the capture clock, and
`cp-layout-buffer-ringing` follows `cp-buffer-peaking` for the buffer's compensation.
