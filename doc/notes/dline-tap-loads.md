# dline and div8: the REF tap carries the select gate, the FB tap does not

**Seen.** Loop bench at tt (run loop, tt: cells as at commit 9a31b6c, benches/loop.py as committed with this note): locked with FB 45.7 ps after REF
at the PFD's taps, and the injected output cycle 76 ps shorter than the cycles around it
(1171.8 ps against 1247.7-1248.2 ps; dj_pp_ps 102.5). Before the select counter's redesign
(commit 1097106) the same run locked with FB 32.7 ps after REF and dj_pp_ps 60.7.

**Cause.** REFO and FBO are meant to be identical taps on the multiplexer's two inputs (DR-7).
The redesigned select counter puts REFO straight into its select gate (a 12 um PMOS and a 3 um
NMOS gate) and the SLIP gate, while FBO drives only the PFD, so the REF tap's edge is later than
the FB tap's by the difference of about 20 fF of load. The loop nulls the phase error at the
taps, so at the multiplexer REF comes that much earlier than the natural edge.

**Fix.** Not made in this cut. Give FBO the same load (a dummy copy of the select gate's input
devices on FBO in cells/mdll.spice), or give the select counter its own tap on the REF leg.
Open in signoff/pending (dj_injected).
