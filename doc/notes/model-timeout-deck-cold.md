# Model: the select time-out deck at ss, -40 °C

**Seen.** The model bench at ss, -40 °C, 1.71 V (scratch run m_sscold, `signoff sim
signoff/gavotte.toml model --corner ss --at temp=-40` on the cells of commit cf1df91, schematic
blocks and the extracted pump) failed to read the select time-out: `meas tran tto` found no rise
of TO in 60 ns, and the loop ran on the design value of 20 ns. The div bench at the same
condition finds the time-out at 26.39 ns (run h/div6_ss_m40), so the counter itself works.

**Cause.** The deck clocks ALIGN's two release flops with PH6 pulses 150 ps wide, so that AL
falls before PH2 does. At ss, -40 °C the flops missed them: AL read 1.71 V at 5 ns and held the
time-out capacitor at 20 mV for the whole run. The ring never makes such pulses. Its slowest band
at that condition runs at 349 MHz, with half-periods over 1.4 ns.

**Fix.** PH6 is now clocked with half-periods of 0.5 ns, and PH2 falls at 2.0 ns instead of
1.0 ns. The figure is read from PH2's fall as before. The same deck, edited in the run folder,
then gave the time-out 24.5 ns after PH2's fall.
