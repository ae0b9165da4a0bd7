# div8: the div bench met a ring that had not settled, and a REF that did not meet FB

Seen (run div, ss, bench with REF from 9 ns): no window met both REF and FB (margin_ps -1000),
slip_ok 0. At tt the windows that were met read ref_offset_ps -117 (REF leading FB), so the
margin to the both-low window was a - 117 ps, not a. The band map read 0 MHz for some bands
(10, 12, 15 at tt; 8, 10, 13, 14, 15 at ss).

Causes (scratch runs of the bench's transients with the nodes written out):
- The ring starts about 7 ns after the supply ramp and its period settles over 20-30 ns
  (free-running, VC 0.85 V: tt band 5 1189 ps at 12 ns, 1128 ps from 25 ns; ss band 1 1320 ps
  at 12 ns, 1240 ps at 27 ns). REF at 9 ns, at 8 settled periods, met a ring 5-6 % slow.
- After an injection, and more after a stall, the ring does not run 8 of its free-running
  periods to its natural edge: the first cycles after a restart are longer (ss, band 1:
  1306, 1274, 1280, 1267 ps, then 1246 ps; 139 ps over the first four). With REF at 8 mapped
  periods, REF led FB by 73 ps (tt, 640 MHz) and 116 ps (ss, 640 MHz) at the third REF edge,
  and at ss, 800 MHz, REF led by more than a after every stall, so the bench slipped every period
  (a loop of slips a fixed VC cannot leave; the loop's VC would).
- Band map: bands whose period is over about 1.65 ns had fewer than two PH0 rises in the 3.3 ns
  measured, so they read 0; the ring runs in every band (ss map run with waveforms: 444-865 MHz).
- At ff the slowest band at 0.85 V is 859 MHz, so the '640 MHz' run ran at 859 MHz.

Fix (benches/div.sp): INJ rises at 28 ns and REF starts at 30 ns; each injected target first runs
a calibration transient with three REF pulses and corrects the REF period by the offset at the
third REF edge (REF rise minus the nearest natural FB rise), as the loop would by VC, then runs
with REF meeting FB; the scenario run uses the corrected 800 MHz period. Each band is mapped for
6.5 ns and measured over the last 5 ns; bands 8-15 are mapped again at 0.65 V (the lowest hold
level), used when the 0.85 V band is more than 10 % above the target.

Run div after the fix: see the report of this change for the figures at each corner.
