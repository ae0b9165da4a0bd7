# Review table

One line per finding of the design review of the architecture plan (DR-1 to DR-14): the test or
run that covers it in this project, and its state. "Run X, corner" means
`signoff sim signoff/gavotte.toml X --corner corner` on the schematic; CI runs every bench at
tt, ss and ff through `signoff run`. The second review's cases are in doc/design_review.rst.

| id | covered by | state |
|---|---|---|
| DR-1 | div bench, run 1: INJ low, ring free at the fastest band and highest hold level, ring cycles per CKD period (`div.ckd_ratio`, and `div.ratio` includes it) | met at tt, ss, ff: 8 ring cycles per CKD period with INJ low (own row div_ckd_ratio; runs div, commit 9a31b6c) |
| DR-2 | self-correcting Johnson counter (all 16 states enumerated in cells/div8.spice); ALIGN release retimed by two flops on PH6. Bench from all 16 counter states with the release swept over the REF period | partly: the counter's 16 states were enumerated by hand (each joins the 8-cycle within 5 clocks), and ALIGN starts every loop run (run loop). The bench from all 16 states with the release swept over the REF period is not built (signoff/pending, div-align-sweep) |
| DR-3 | transistor half: div bench run 5 (REF early by more than a: one stall, SLIP toggles once, realigned) and the PFD's REF·WIN clock with reset held until WIN falls (pfd bench case `slip`); the sweep of the REF offset over +-T/2 with edges counted at the multiplexer output; model half (lock_time from +-90 degrees) | transistor half partly met: a slipped window gives one UP pulse of about a and no pulse from the restarting REF edge at tt, ss, ff (own rows pfd_slip_*, pfd_release_margin; signoff run, commit daf514d); the ring stalls once, realigns and SLIP toggles once at tt, ss, ff (own row div_slip; runs div, commit 9a31b6c). The +-T/2 offset sweep is not built (signoff/pending, dr3-offset-sweep); model half open (model not built) |
| DR-4 | degenerated V-to-I in cells/dline.spice; ring bench prints Kv and kappa at 0.5, 0.85 and 1.2 V per band at every corner; model half (Kv(vc) in the model) | transistor half run: the ring bench prints Kv in every band at 0.5, 0.85 and 1.2 V at tt, ss and ff (signoff run, commit daf514d): kappa from 0.089 /V (ss) to 1.42 /V (ff), a ratio of 4.7-5.4 over 0.5-1.2 V and 1.7-2.0 over the hold range 0.65-1.05 V (doc/notes/dline-kappa-corners.md). Model half open (model not built) |
| DR-5 | pfd bench: WIDE toggles once per wide comparison, never on a narrow one (`pfd.wide_toggles_wide`, `pfd.wide_toggles_narrow`) | met at tt, ss, ff: two toggles for two wide comparisons, none for a narrow one (own rows pfd_wide_toggle, pfd_wide_narrow; signoff run, commit daf514d) |
| DR-6 | pfd bench: EARLY captured after both edges, read with FB leading and lagging by 2 ps (`pfd.early_lead`, `pfd.early_lag`); deadzone bench: EARLY at each offset (review case R2-4) | met at tt, ss, ff: EARLY 1 with REF leading by 2 ps, 0 lagging (own rows pfd_early_lead, pfd_early_lag); the deadzone bench's EARLY flips once, with the right sign, at +0.5 ps at every corner (own rows deadzone_early_sign, deadzone_early_flip; signoff run, commit daf514d) |
| DR-7 | REF passes a replica of the last stage before its leg (cells/dline.spice); loop bench measures DJ from periods at CLK into the PHY load (`loop.dj_pp_ps`) | run, not met: 60.7 ps pk-pk at tt (run loop, tt, commit 1097106); the replica stage is in, and the pattern shows the static offset left by a trim preset at the pump's DC balance and the multiplexer's idle REF leg (signoff/pending, dj_injected) |
| DR-8 | div bench: a, b, b - a and margins at 640 and 800 MHz at every corner (`div.margin_ps`, `div.b_minus_a_ps`); the DR-3 sweep | select margins met at tt, ss, ff (select_margin 212.6 / 117.0 / 234.9 ps); the select falls 210-429 ps after FB has risen with REF early by a - 30 ps (own row div_fall_after_fb). Not met: b - a at tt (-8 ps) and ff (-123 ps), a over T/4 at 640 MHz at tt (0.278) and ff (0.315), and one extra edge at ss in the scenario run (runs div, commit 9a31b6c; signoff/pending). The sweep is not built |
| DR-9 | model bench (exact z-domain bandwidth and peaking over every reference, band and lock voltage) | open: the model is not built (signoff/pending) |
| DR-10 | pump bench: 40-sample mismatch run at 0.5, 0.85, 1.2 V (`pump_mismatch`), nominal at every corner, each ICP code (`pump.icp0_ua`..`icp7_ua`, `pump.icp_mm_max_pct`) | met: mean +- 3 sigma of 40 samples within -2.15..+1.68 % at 0.5, 0.85, 1.2 V (tt); nominal within -0.30..+0.24 % at tt, ss, ff; ICP codes 0-7 give 40.0-95.6 uA with the largest mismatch over the codes 0.95 % (ss, 1.2 V) (signoff run, commit daf514d) |
| DR-11 | ring bench: every band code at every corner, overlap of every adjacent pair (`ring.overlap_pct`) | met at tt, ss, ff: slowest band 384.7-585.2 MHz at 0.5 V, fastest 884.7-1624.5 MHz at 1.2 V, least adjacent overlap 53.3 % (ss) (signoff run, commit daf514d); band 0 reaches 1096.8 MHz at 0.85 V at tt. Hold-level containment (second review case R2-2): met at tt and ss, 0 at ff (pending, ring_hold_cover) |
| DR-12 | div bench run 5: REF stopped, the ring runs free within the time-out (`div.timeout_ok`); logic half (watchdog case) | transistor half met at tt, ss, ff: the ring runs free 21.3 / 28.0 / 15.9 ns after REF stops (own row div_timeout; runs div, commit 9a31b6c). Not met in the loop at ff: the time-out also fires during ALIGN, whose stalls between REF edges are stalls by design (doc/notes/loop-ff-timeout-during-align.md; pending, lock_corners). Logic half (watchdog case, second review case R2-5) not built |
| DR-13 | outbuf bench: the loop deck's reduced load within 2 % of delay of the 16 kit cells (`outbuf.load_delay_err_pct`, own row out_load_equiv); loop bench wall time per corner (`loop.wall_s`) | load equivalence met at tt, ss, ff: 0.03-0.05 % of delay (own row out_load_equiv; signoff run, commit daf514d); loop bench wall time per corner: tt 783 s for the whole bench (band search 7 decks, trim calibration, loop deck 544 s), with the ss and ff runs beside it (run loop, tt, cells as at commit 9a31b6c); ss 699 s and ff about 1100 s until they stopped without figures (pending, lock_corners) |
| DR-14 | deadzone bench: eleven chains on one time grid, 0.1 ps steps, reltol 1e-6, charge from the filter's ground current; pytest on a synthetic charge curve (tests/test_measure.py, dead_zone_gain) | met at tt, ss, ff: gain_ratio 0.832 / 0.815 / 0.773 (signoff run, commit daf514d). The deck computes the ratio in its own .control section with the definition of model/measure.py's dead_zone_gain, whose pytest cases (synthetic charge curves: linear, reversed, flat spot, least gain in both orders, bad input) pass; the bench does not call the Python function |
