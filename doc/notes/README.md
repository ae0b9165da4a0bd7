# Design notes

One failure a file: what was seen, its cause and its fix, each with the run that showed it
("run X, corner" is `signoff sim signoff/gavotte.toml X --corner corner`; "scratch" decks are
copies of a bench run by hand). No block is drawn yet, so every circuit figure in these notes
comes from the transistor schematics with junction areas and estimated wire loads. Figures of
the sampled loop model (the `model-*` notes and the logic's notes) say so; none comes from an
extracted layout.

A later note on the same block supersedes the "Fix" of an earlier one where they disagree:
`dline-mux-clocked-legs` follows `dline-mux-ref-level`, `dline-tap-dummy` follows
`dline-tap-loads`, `dline-hold-cover-ifix` follows `dline-hold-cover-ff`, and
`model-flags-source-edges` follows `model-early-no-flip`.
