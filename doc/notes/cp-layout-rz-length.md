# cp: the zero resistor cannot be drawn at l = 0.5

**Seen.** With XRZ drawn at w 0.35 and l 0.5, Magic's full rules report "xhrpoly resistor width
< 0.35um (P+ poly.1a)" on its body. Drawn at l 0.51, DRC is clean in both decks and LVS reports
"XRZ is res_high_po W=0.35 L=0.5 in the schematic and W=0.35 L=0.51 in the layout". Every other
device and all 18 ports match.

**Cause.** Magic takes l from the poly resistor marker (66/13), which must run 0.08 um into each
contact head, and it finds the resistor body 0.16 um shorter than that. A body of 0.35 um, the
least that poly.1a allows, therefore extracts as l = 0.51. No drawing of a 0.35-wide
res_high_po extracts as l = 0.5 and passes DRC.

**Fix.** The layout draws l = 0.51 (the resistor helper in layout/cp.py), and the schematic's
XRZ is l = 0.51 as well. LVS then matches 123 devices and 18 ports. The change adds about 9 ohm
(0.6 %) to Rz's 1.46 kohm, so the compensation zero is not expected to move by more than that.
This has not been simulated.
