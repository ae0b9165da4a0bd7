* lf: loop filter of gavotte-mdll.
* Ports: VCP (pump output, C1), VC (ring control, after the ripple pole), VSS.
*
* The injected loop is first order in delay (architecture, Loop), so the filter only integrates
* the pump charge and smooths its ripple: C1 takes each period's charge, R and C2 form the ripple
* pole. Loop gain per reference period is G = Icp*kappa/(C*fref) with C = C1 + C2 (architecture,
* Budgets: C1 + C2 about 1 pF, fp >= 24 MHz at res and cap high).
*
* Values, from a tt operating-point and AC run of the kit devices alone (scratch deck, 27 C):
*   cap_mim_m3_1 20 x 20 um gave 0.81 pF, so 2.0 fF/um^2 plus a perimeter term;
*   res_high_po 0.35 x 26 um gave 26.8 kohm, so about 1.02 kohm per um of length at w = 0.35.
* C1 = 0.85 pF, C2 = 0.15 pF, R = 30 kohm: series C = 0.1275 pF, fp = 1/(2 pi R Cs) = 42 MHz at
* nominal; res and cap high (about +20 % and +10 %) still leave fp near 32 MHz, above 24 MHz.
.subckt lf VCP VC VSS
* C1: integrating capacitor, 0.85 pF. 20.5 x 20.5 um of MIM (2 fF/um^2 + perimeter).
XC1 VCP VSS sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
* R: ripple-pole resistor, 30 kohm. w = 0.35 (the kit's narrowest high_po, least area);
* l = 29 from 1.02 kohm/um. Its 4kTR noise is filtered by C2 and counted by the model later.
XR1 VCP VC VSS sky130_fd_pr__res_high_po w=0.35 l=29
* C2: ripple capacitor, 0.15 pF, 8.3 x 8.3 um of MIM. Sets fp with R and C1 in series.
XC2 VC VSS sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
* Estimated wire load: 40 um of met2 from the filter to the ring's V-to-I input.
CW1 VC VSS 4f
.ends lf
