# cp: buffer slowed to 34 MHz at ss, -40 C, mid-rail

**Seen.** Scratch AC runs of the cell alone (VCP driven, VBUF read), with the buffer's input
switched between VCP and VHOLD by transmission gates (nfet 1/0.15, pfet 2/0.15) and folded
cascodes XMP7/XMP8 of 8/0.5 with their bulk at VDD: -3 dB at 34 MHz at ss, 1.71 V, -40 C,
VCP = 0.85 V, against 240-700 MHz at the signoff corners. Enlarging Cc or adding Rz did not
move it.

**Cause.** Two things at the same corner. The input transmission gate was off at mid-rail (nfet
Vgs 0.86 V against a body-raised Vth near 0.85 V; pfet Vsg 0.85 V against 0.87 V), so its
resistance and the pairs' gate capacitance made a pole near 34 MHz. And XMP5/XMP6 (the folding
sources) had 0.15 V of Vsd against a Vdsat of 0.14 V, since P1 = VCPB + Vsg(XMP7) sat at 1.56 V.

**Fix.** The input switch is gone from the signal path: a second set of pairs (XM1H/XM2H,
XM3H/XM4H) takes VHOLD, and HOLD steers the two tails between the sets (XSTN/XSTNH,
XSTP/XSTPH, near the rails where the switches are strong). XMP7/XMP8 became 24/0.5 with their
bulk on their source: P1 at 1.45 V, 0.26 V of Vsd on XMP5 at ss -40 C. After the fix the same
AC runs give 0.15-0.93 GHz at tt, ss (105 C and -40 C) and ff, 0.5-1.2 V.
