# Design notes

One failure a file: what was seen, its cause and its fix, each with the run that showed it
("run X, corner" is `signoff sim signoff/gavotte.toml X --corner corner`; "scratch" decks are
copies of a bench run by hand). No block is drawn yet, so every figure in these notes comes
from the transistor schematics with junction areas and estimated wire loads, none from the
model (not built) or from an extracted layout.
