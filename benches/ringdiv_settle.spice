* ringdiv_settle: behavioural ring and select counter for the loop's settling run
*
* Used by benches/loop.py in its settling run alone, where the specification's two-run form
* puts a behavioural oscillator and dividers, fitted to their benches at the corner, in place of
* dline and div8; the PFD, pump, filter and bias block beside it stay transistors. Nothing else
* uses it, and no row is judged on it alone.
*
* Ports: REF (the reference after its pad), VC, RST and TK (the bench's injection timing, below),
* REFO, FBO and WIN (to the PFD), VDD, VSS.
*
* phi counts ring cycles since the last injected REF edge, as volts on 1 pF charged at f(VC).
* f(VC) is piecewise linear through the ring's rates at the corner (v0..v2, f0..f2 in Hz, from
* the loop bench's hold-level decks, scaled so that the natural edge meets REF at the transistor
* lock voltage), extrapolated beyond them.
* - FBO, the natural edge: rises as phi passes 8 and falls at the next injection.
* - Injection: every REF edge restarts the ring. The bench raises RST DELTA after each REF
*   crossing and holds TK at that crossing's time (ns); while RST is high, phi is pulled
*   (1 S on 1 pF, 1 ps) to f (t - t_REF), the count it would have had if the ring had restarted
*   at the edge. Restarting DELTA late, not at the edge, lets a REF that leads by less than DELTA
*   leave FB's natural edge where the ring makes it, as the real ring does (its last stage still
*   carries the edge that PH0 started a cycle before).
* - Stall: past phi = 8.45 the ring stops until the injection, as the multiplexer holds it when
*   REF is late.
* - WIN rises aw before the natural edge (the select counter's window opening at the corner) and
*   falls at the injection, DELTA after REF; the real window falls b after FB (109-257 ps at the
*   corners), and the PFD's comparison has ended by then (pfd_own_reset).
* Left out: REF edges outside the window (each REF edge is injected), slips, the lost-REF time-out,
*   the ring's other phases, CKD, ALIGN, band switching, duty error, the REF leg's pull on the
*   ring's rate; the div and offset benches hold those on transistors.
.subckt ringdiv_settle REF VC RST TK REFO FBO WIN VDD VSS
+ v0=0.65 f0=700e6 v1=0.85 f1=800e6 v2=1.05 f2=900e6 aw=200p
Cphi phi VSS 1p
* the ring's rate in GHz, as volts
Bfr fr VSS V = 1e-9 * (v(VC, VSS) < v1 ? f0 + (f1 - f0) * (v(VC, VSS) - v0) / (v1 - v0)
+ : f1 + (f2 - f1) * (v(VC, VSS) - v1) / (v2 - v1))
Rfr fr VSS 1meg
Bint VSS phi I = 1e-3 * v(fr, VSS) * 0.5 * (1 - tanh((v(phi, VSS) - 8.45) / 0.01))
Brst phi VSS I = 0.5 * (1 + tanh((v(RST, VSS) - 0.5) / 0.05))
+ * (v(phi, VSS) - v(fr, VSS) * (time * 1e9 - v(TK, VSS)))
* edges of about 50 ps (10-90 %): phi moves 0.02 cycles in 25 ps at 800 MHz
BFBO FBO VSS V = v(VDD, VSS) * 0.5 * (1 + tanh((v(phi, VSS) - 8) / 0.02))
BWIN WIN VSS V = v(VDD, VSS) * 0.5 * (1 + tanh((v(phi, VSS) - 8 + aw * 1e9 * v(fr, VSS)) / 0.02))
BREFO REFO VSS V = v(VDD, VSS) * 0.5 * (1 + tanh((v(REF, VSS) - 0.5 * v(VDD, VSS)) / (0.08 * v(VDD, VSS))))
.ends ringdiv_settle
