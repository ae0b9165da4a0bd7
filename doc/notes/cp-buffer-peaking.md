# cp: buffer peaked and rang after a pump step

**Seen.** pumptran bench at tt, first buffer (NMOS pairs 16/2, Cc = 10 x 10 um MIM, no zero
resistor): 3 ns after a lone 1 ns UP pulse (VCP step about 57 mV), VBUF was 13.6 mV from VCP;
scratch AC of the closed buffer at tt, 0.85 V: 4.5 dB of peaking at 158 MHz. With 6/1 pairs and
Rz = res_high_po 0.35 x 1 (1.96 kohm with its contact ends), the AC was clean at tt but peaked
2.3 dB at ff, -40 C, and the pumptran bench at ss gave buf_err_mv = -3.4: VBUF rang at about
620 MHz for 3 ns after each edge of the lone pulse, though the AC from VCP to VBUF showed no
peaking at ss.

**Cause.** First, phase margin near 40 degrees: the Miller capacitor's right-half-plane zero and
an output pole pulled down by the 16/2 pairs' gate capacitance on VBUF. Second, the ringing is
the buffer's closed-loop output impedance (inductive, resonating with VBUF's 0.45 pF), excited by
the 64 uA load step when a lone UP switches its current off VBUF; a VCP-to-VBUF transfer does not
show it. A large Rz raised that impedance.

**Fix.** NMOS pairs 6/1, and Rz = 0.35 x 0.5 (1.46 kohm), zero at about 620 MHz in the left half
plane. Closed-loop AC (scratch, 0.5-1.2 V at tt, ss 105 C and -40 C, ff): 0.17-0.79 GHz, no
peaking above 0.01 dB. pumptran bench: buf_err_mv = -0.15 (tt), -0.16 (ss), -0.16 (ff). Tried and
dropped: Cc = 8 x 8 um (3.4-4.7 dB of peaking), Cc = 12 x 12 um (longer ringing), 0.3 pF of MIM
on VBUF (ss buf_err -1.4 mV, ringing unchanged).
