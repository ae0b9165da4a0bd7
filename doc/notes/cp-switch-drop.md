# cp: 1.8 V steering switches dropped 0.28 V at mid-rail

**Seen.** First cut of `cells/cp.spice`, transmission gates nfet 2/0.15 and pfet 4/0.15 (sized
as the 5 V original's single switches, scaled to 64 uA), scratch operating point of the cell
alone at tt, 1.71 V, VCP = 0.85 V: node A at 1.128 V, 0.28 V above VBUF; the nfet of the gate
carried 9 uA of the 64 uA, at Vgs 0.86 V against a Vth of 0.86 V. The main PMOS then had 0.15 V
of Vsd against a Vdsat of 0.16 V (with the first cascode biases).

**Cause.** At 1.8 V neither device of a gate is strong at mid-rail: the nfet's source at 0.85 V
raises its Vth to about 0.86 V with 0.86 V of Vgs, and the pfet (|Vth| about 0.86 V with its
body at VDD) has 0.85-1.1 V of Vsg. A single nfet or pfet, as in the original, would be cut
off over part of 0.5-1.2 V.

**Fix.** Gates doubled (nfet 4/0.15, pfet 8/0.15), all four of a side identical so that A and B
sit at the same voltage whether their current goes to VCP or to VBUF, and the cascode biases
moved (XMNB 1/2 -> 1/3, later 1/4 as in cp-vcn-code7.md; XMPB 1/0.5 -> 1/0.8) to give the main
devices 60-80 mV above Vdsat.
Drop at 64 uA after the fix: 0.11 V at tt mid-rail (cell operating point at 1.8 V, 0.85 V);
about 0.35 V at ss, 1.71 V, -40 C, 0.85 V (scratch operating point, not a signoff corner), where
XMPCU still has 0.30 V of Vsd. The pump bench holds the mismatch within -0.30..+0.24 % over
0.5-1.2 V at tt, ss and ff (`signoff sim ... pump --corner C --at vout=V`).
