# div8: the select window opened too early at 640 MHz, and too late at ss once moved

Seen (run div, tt, bench with the start-up fix, supply from the operating point): at 800 MHz
a = 257 ps, b = 426 ps; the least b - a over the 640 and 800 MHz runs was 13 ps, at 640 MHz
(band 14, T = 1544 ps), with a = 412 ps, over T/4 = 386 ps.

Cause: SELB = !(U & (PH4 | H) | V) opened the window on PH4, which rises half a period before
the ring's next edge, so a = T/2 - d_mux - E (E = tap + the two select gates) grew with T; the
close came from PH4's fall after the injected edge (b = d_mux + E, not growing with T), so
b - a = T/2 - 2a fell to 13 ps at 640 MHz.

First fix tried (scratch run of the div bench with waveforms, ss): both selects from PH5, two
gates each. At ss the two gates took 200 ps (PH5 to SEL: a 3-high PMOS stack into SEL; PH4 to
SELB 207 ps: SELB carried ~45 fF on a 2-high NMOS stack of W=4), on top of a 150 ps tap: a was
137-140 ps at 640 MHz but -86 to -109 ps at 800 MHz (SEL rose after FB), so the bench slipped
every period there. At ss, 800 MHz, 3 d_s - tap is only ~240 ps.

Second cut (run div, ss, with the bench fixes): SEL two gates from PH4 through the counted
enable U = W & EN (an and2 and an or2 after the W flop): W, clocked on PH1, came 54 ps after PH4
at ss, 800 MHz, so the window opened on W, SELB 107 ps after SEL (3 gates), and the REF-side close
through SELB left SEL 41 ps from the injected edge's FB fall (b = 596 ps, T/2 = 625 ps).

Fix (cells/div8.spice): the two selects are timed apart, since SELB may fall anywhere in the
both-low window and only SEL's rise sets a.
- SEL rises two gates after PH4 rises: PG = !(PH4 & W & EN | V) (W and EN series devices, no
  gate after the W flop), then the arming gate, whose rise is a 2-high PMOS pair (REFO, PG) of
  W=12: a = 4 d_s - tap - two gates. PH5 (a stage later) leaves a under 100 ps at ss, 800 MHz:
  its tap (150 ps) and two gates (150 ps) take most of the ~390 ps from PH5's ring node to FB.
- SELB falls three gates after PH4 (window gate WB, then a taper of two inverters into SELB's
  ~25 fF).
- W is clocked on PH0, a stage before the counter's PH1, from the S6 decode (stable since the
  last PH1), so it is on before PH4 rises at ss.
- Close, the later of the REF side (PG rises one gate after PH4 falls, a tap after the injected
  edge; SEL falls one gate later, SELB three) and the FB side (H holds WB and SEL until PH7, one
  stage before FB, has risen and passed two inverters; H holds by itself, not through W), so SEL
  falls after FB has risen for any REF lead up to a even where b - a is under 100 ps.
- Open against the goal: a = 4 d_s - tap - two gates grows with T, so a is over T/4 at the slow
  end of the range at the fast corners (see the report's a_over_t_max); b - a is under 100 ps
  there, and the FB-side hold, not b - a, keeps SEL up until FB has risen.

Runs after the fix (run div; 640 / 800 MHz): tt margin_ps 212.6, a 429 / 279 ps, b 413 ps
(800), b - a -8 ps, a/T up to 0.278, fall_after_fb 254 ps; ss margin 117.0, a 334 / 187 ps,
b 535 ps, b - a 214 ps, a/T up to 0.216, fall_after_fb 429 ps; ff (640 target on band 15 at
0.65 V, 704 MHz) margin 234.9, a 447 / 326 ps, b 319 ps, b - a -123 ps, a/T up to 0.315,
fall_after_fb 210 ps. Open: a over T/4 and b - a under 100 ps at tt and ff.
