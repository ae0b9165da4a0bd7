# cp: top ICP code ran the NMOS sink at the edge of saturation

**Seen.** Pump bench with the new figure icp_mm_max_pct (largest |mismatch| over the eight ICP
codes, trim 0): 1.30 % at `--corner ss --at vout=1.2` (0.68 % at tt, 1.2 V), against the
budget's 1 % of systematic mismatch. A scratch operating point at code 7 (tt, 1.8 V) gave the
main sink XMND 0.20 V of Vds against a Vdsat of 0.20 V; at ss, 105 C, 0.246 against 0.246.

**Cause.** VCN comes from a fixed 8 uA in XMNB (1/3), so Vds(main) = VCN - Vgs(cascode) falls as
ICP raises the current through the cascode: the 70 mV of margin at code 3 was gone at code 7
(96 uA).

**Fix.** XMNB 1/4: VCN 1.03 -> 1.11 V at tt; Vds(XMND) 0.30 V at code 3 and 0.27 V against a
Vdsat of 0.20 V at code 7. Scratch runs of the mismatch at code 7, VCP = 1.2 V: -1.34 -> -0.96 %
(ss, 105 C), -0.87 -> -0.63 % (ss, -40 C), -0.67 -> -0.33 % (ff). The sink now needs 0.43 V
(0.30 + a cascode Vdsat of 0.13 V) at code 3, inside the 0.45 V budget. A VCN that follows ICP
would keep the margin at every code, but a bias fed from the PMOS reference has a zero-current
state (no VCN, no copy current, no PMOS reference), so the fixed bias stays.
