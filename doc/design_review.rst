Design review
=============

The plan was reviewed three times by reading: the first plan (DR-1 to DR-14), the plan as
fixed after it (R2-1 to R2-5), and the first transistor loop as landed, with its netlists,
benches, notes and pending list (R3-1 to R3-5). A fourth reading took the calibrated loop with
its logic, model, corners and drawn pump (R4-1 to R4-5), and a fifth the bench rewrites that took
the sign-off inside the hour (R5-1 to R5-4). R6-1 and R6-2 are two architecture changes made for the
crossings; a sixth reading, by a reviewer with no part in them, found R6-1a, R6-1b and R6-2a
(doc/notes/review-R6.md, run rv: scratch decks of the schematic cells of commit 5f30338). Each finding came with a failing case worked
step by step; the plan was mended for each, and no requirement was eased. The table gives
each finding's severity, the fix, the test or run that covers it and that test's state.

Severity is *high* where the fault stops lock, breaks the injected cycle or hides a failure
from every check, *medium* where it costs margin or a corner, *low* where it costs only test
time. The runs named in the state column are those of the README's results table, all on the
schematic (junction areas and estimated wire loads): run A is ``signoff run
signoff/gavotte.toml`` whole; runs M, L and G are ``signoff sim signoff/gavotte.toml model``,
``loop`` and ``logic`` at the corner named; run C is ``.ci/run`` on a clean clone of commit
edabccf, and run Z the deadzone bench at tt on the same cells; "model" marks a figure of the
sampled loop model. The pump's schematic carries no estimated wire loads since it was drawn. CI
runs every bench at tt, ss and ff through ``signoff run``; rows not met stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 24 18 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - DR-1
     - No port held SEL low, so with HOLD on every band stall-locked to REF and gave one SEL a
       period; the band search could not measure the ring.
     - high
     - INJ into div8 (SEL low, ring free); CKD = ring/8 counted in its own domain, Gray count
       to the REF domain.
     - div bench with INJ low (div_ckd_ratio); logic bench, band search from model counts.
     - met: div_ckd_ratio 8 at tt, ss, ff (run A); logic band search cases (run G)
   * - DR-2
     - ALIGN's release crossed into the ring untimed; a Johnson counter could power up in its
       illegal cycle.
     - high
     - ALIGN forces SEL and loads the pre-injection state; release retimed by two flops on
       PH6; self-correcting counter.
     - inject bench, ALIGN scenario: ALIGN released from counter states across the REF period (align_release);
       the whole sweep is ``make sweeps``.
     - not met (pending): align_release 3 of 6 at ss, 0 at tt and ff (run CA); the stall keeper raises PH4 after AL's release (note div8-align-release-lost-edge); a stronger keeper met the row but moved the loop's trim at ff (run CC) through the loop bench's high hold level, not kept; the whole sweep not run
   * - DR-3
     - The late side of the window had no self-correction and the model no phase state; a
       +90° start ran as a type-II loop with no zero.
     - high
     - REF leg armed only after REF is seen low in the window (slip: one stall, SLIP
       toggles); the PFD pairs one REF edge with its FB edge; the model carries ring phase,
       window, stall and realign.
     - inject bench, offset scenario (REF offset over ±T/2: edges, one pulse of the right sign); pfd bench
       slip case; model lock_time from ±90°.
     - partly: pfd slip rows met at tt, ss, ff (run A); offset_edges 1 at tt and offset_late_pump 1110 / 1532 ps at tt / ss against 1000, no value at ff (run A, pending); model lock_time from ±90° 0.056 µs tt, 0.294 µs ss, no value at ff (runs M, pending)
   * - DR-4
     - A square-law VC device made Kv vary about 5x over 0.5-1.2 V; the band was chosen at
       VMID only.
     - high
     - Degenerated V-to-I; hold levels 0.65/0.85/1.05 V; band chosen by containment.
     - ring bench: Kv per band at 0.5, 0.85, 1.2 V; model uses Kv(VC) of the band.
     - met: range_low, range_high, band_overlap at tt, ss, ff (run A); the model uses Kv(VC) of the band (runs M)
   * - DR-5
     - WIDE was cleared by a racing CLR and erased the next event.
     - medium
     - WIDE toggles on each wide comparison; no CLR.
     - pfd bench (pfd_wide_toggle, pfd_wide_narrow).
     - met at tt, ss, ff (run A)
   * - DR-6
     - The trim could not read EARLY: the REF-edge sampler saw one sign only.
     - high
     - Arbiter grant captured about 100 ps after both gated edges, after a metastability
       filter, held for the period.
     - pfdearly bench (pfd_early_lead, pfd_early_lag); deadzone bench EARLY at each offset.
     - met at tt, ss, ff (run A)
   * - DR-7
     - The trim nulled the wrong point: REF and FB reached the multiplexer with different edge
       rates.
     - high
     - Replica of the last stage before the REF leg; REFO and FBO identical taps.
     - loop bench DJ at CLK into the PHY load (dj_injected).
     - met: dj_injected 4.705 ps tt, 15.976 ps ss, 15.196 ps ff at 200 steps a cycle (runs L); the design's aim of 5 ps is met at tt only
   * - DR-8
     - With symmetric margins SEL could fall as the natural FB edge rose (runt, miscount).
     - high
     - SEL falls b after the natural edge, b - a >= 100 ps; the select held until FB has
       risen.
     - div bench (select_margin, div_b_minus_a, div_fall_after_fb); inject bench (offset scenario).
     - not met (pending): select_margin 96.7 ps at ss (222.9 tt, 211.3 ff); div_b_minus_a 4.5 ps at tt and -175.9 ps at ff; div_fall_after_fb met, 218-380 ps (run A)
   * - DR-9
     - G·fref/2π reads 16-27 % low; an ICP table by band adds spread.
     - medium
     - Budget Icp·κ/C; κ measured in the band search sets ICP.
     - model bench: exact z-domain bandwidth and peaking over 80-100 MHz (bandwidth_min,
       bandwidth_max, peaking).
     - met: bandwidth 2.55-6.95 MHz tt, 2.79-3.31 MHz ss, 4.74-6.36 MHz ff, peaking 0 dB (model, run C)
   * - DR-10
     - One Pelgrom constant for both device types; 40-sample mismatch failed on most seeds.
     - high
     - Main PMOS W·L >= 160 µm², NMOS >= 60 µm²; ICP on the reference side only.
     - pump bench, 40 samples at 0.5, 0.85, 1.2 V (pump_mismatch).
     - met: pump_mismatch 3σ -2.76 to +2.96 % over 40 samples at 0.5, 0.85, 1.2 V (run A)
   * - DR-11
     - Eight bands could not cover the kit's delay spread.
     - high
     - BAND[3:0], 16 bands, fastest code with no capacitor.
     - ring bench (range_low, range_high, band_overlap).
     - met: range_low 344-489 MHz, range_high 865-1579 MHz, band_overlap ≥ 69 % (run A)
   * - DR-12
     - REF lost while locked stalled the ring and DN pumped VC to the floor.
     - medium
     - SEL-hold time-out frees the ring; CKD-domain watchdog drops INJ and holds VCP.
     - div bench (div_timeout); logic bench REF-stopped case.
     - met: div_timeout at tt, ss, ff (run A); logic bench ref_stopped_and_restored met (run G)
   * - DR-13
     - The loop could not fit the CI budget (load cells, lock, trim and DJ in one run).
     - low
     - Reduced PHY load shown equal on the outbuf bench, used by the loop deck and the ring bench; presets from the calibration.
     - outbuf bench (out_load_equiv); loop bench wall time.
     - load equivalence met, 0.03-0.05 % (run A); loop bench wall time 2487 s tt, 2281 s ss, 2756 s ff with the lock deck at 200 steps a cycle (runs L, beside other runs)
   * - DR-14
     - The dead-zone bench could not resolve 1 ps.
     - medium
     - Breakpoints at the edges, 0.1 ps steps, reltol 1e-6, charge from the filter's
       ground current.
     - deadzone bench (dead_zone); pytest on a synthetic charge curve.
     - met: dead_zone 0.589-0.771 at tt, ss, ff (run A)
   * - R2-1
     - A common delay moves both window ends; 325 ps of spread does not fit, about 162 ps
       does.
     - high
     - Window opened and closed by one gate; SEL held until FB has risen.
     - div bench, REF early by a - 30 ps (div_early_ref_edges, div_fall_after_fb).
     - not met (pending): div_early_ref_edges 1 at tt, ss, ff (one extra edge, not traced); div_fall_after_fb met (run A)
   * - R2-2
     - Bands that overlap over 0.5-1.2 V can leave references contained in no band between
       the hold levels.
     - medium
     - More reach in the slowest band at ff; a hold ladder partly fed from the constant-gm current, so the low level falls at ff (doc/notes/bias-hold-ladder-ff.md).
     - ring bench at the bias's own levels (ring_hold_overlap, ring_hold_cover); model bench calibration.
     - met: ring_hold_cover 1 and ring_hold_overlap 71.1 / 26.9 / 88.7 % at tt / ss / ff; the model bench contains 80-100 MHz at every corner (schematic, run C)
   * - R2-3
     - Model agreement by the largest difference passes with the gain wrong by 2x.
     - medium
     - G fitted from the errors after the first, model against transistors.
     - loop bench (loop_gain_agreement).
     - met on the extracted pump: loop_gain_agreement 17.39 % tt, 1.86 % ss, 19.02 % ff in the two-run loop bench, the transistor MDLL started in lock (runs t4); 15.31 / 3.28 / 18.18 % with the single lock deck (run V); 30.96 % at ff on the schematic in runs L
   * - R2-4
     - Presetting TRIM never exercises the transistor arbiter.
     - high
     - EARLY recorded at each offset; sign-sign trim acting in the transistor loop.
     - deadzone bench (deadzone_early_sign, deadzone_early_flip); loop bench (loop_trim_flip).
     - met: deadzone_early_sign, deadzone_early_flip (+0.5 ps) at tt, ss, ff (run A, schematic). not met (pending): loop_trim_flip 0 at tt, ss, ff on the extracted pump (run V, and the two-run loop bench's settling run, runs t4): EARLY stays 1 at the preset and two codes after it; the 1 of runs L, R and T was read after the phase step (doc/notes/loop-trim-read-step.md)
   * - R2-5
     - With REF stopped nothing in the REF domain is clocked, so INJ and LOCKED stay high.
     - medium
     - Watchdog's CKD-domain flop forces INJ, HOLD, LOCKED and LOL directly.
     - logic bench REF stopped and restored.
     - logic bench ref_stopped_and_restored met (run G)
   * - R3-1
     - In the locked loop WIN, not the PFD, ended each comparison; the loop balanced 45.7 ps
       off where no bench did.
     - high
     - WIN's fall reaches the reset through a stretcher, so each comparison ends by its own
       reset.
     - pfd bench (pfd_own_reset); deadzone bench with the counter's WIN timing; loop bench
       UP and DN widths, net charge per period.
     - met: pfd_own_reset 484-649 ps (run A); in the locked loop UP / DN 467.9 / 461.7 ps at tt, net charge -0.0036 fC a period (runs L, schematic pump); 463.4 / 462.7 ps and -0.12 fC on the extracted pump in the held transistor run, VC still moving toward lock (run t4/loop_tt)
   * - R3-2
     - At TRIM 0 the PFD and pump balanced 18-46 ps off the arbiter's flip; the trim had no
       margin.
     - high
     - Remove the drive's own offset at the pump switches; size the trim for what is left.
     - deadzone bench (deadzone_early_vs_zero); loop bench (loop_trim_flip,
       loop_trim_reach_low, loop_trim_reach_high).
     - met on the schematic: deadzone_early_vs_zero +2.8 / +1.7 / -1.5 ps and deadzone_gate_width +4.8 / +3.6 / +3.8 ps at tt / ss / ff after the switch drivers were resized (run Z at tt, run C at ss and ff; doc/notes/cp-gate-width-ss.md); in the loop the trim settles at +1, +1 and +6 with at least 9 codes to each end (run C). not met on the extracted pump (pending): deadzone_early_vs_zero -2.3 / -0.4 / -7.9 ps, deadzone_gate_width +10.7 / -23.4 / +29.3 ps, trim at +15 with 0 codes above at ff (runs T, V and t4); three attempts in doc/notes/cp-layout-gate-skew.md and cp-layout-gate-balance.md, the third (low-threshold switches, scratch runs s12/drawn) meets the deadzone rows but raises the loop's DJ at ff to 29.8 ps
   * - R3-3
     - The multiplexer's idle leg set the ring's rate by REF's level.
     - high
     - Clocked-inverter legs, select devices next to the output, weak keeper.
     - ring bench (ring_ref_shift).
     - not met (pending): ring_ref_shift 0.130 % tt, 0.120 % ss, 0.065 % ff against 0.08 % (schematic, run C); the shift comes from REF's edges on the shared rails (doc/notes/dline-ref-shift-replica-kick.md)
   * - R3-4
     - A late REF pumped DN for the whole delay and drove VC into a slip cycle at ss.
     - high
     - The comparison ends b after FB; the ring still waits for REF with no pump.
     - pfd bench late-REF case (pfd_late_*); inject bench (offset_late_pump); div bench
       (late_ok).
     - partly: pfd_late_* and div_late_ref met at tt, ss, ff (run A); offset_late_pump 1099 / 1531 / 810 ps at tt / ss / ff against 1000 (schematic, run C, pending; doc/notes/pfd-late-dn-lone-reset.md)
   * - R3-5
     - REFO drove the select gates and FBO the PFD alone; REF's tap was about 30 ps late.
     - high
     - FBO carries a matched dummy of REFO's load.
     - ring bench (ring_tap_diff).
     - not met (pending): ring_tap_diff 0.49 ps tt, 2.26 ps ss, -0.80 ps ff against ±0.75 (run A)
   * - R4-1
     - The DJ figure is read before the loop settles: the held transistor run's error still
       drifts through the DJ span (tt -1.0 to +2.9 ps, ss -6.1 to +0.3 ps, ff -9.0 to +5.6 ps),
       and held 44 periods longer DJ moves to 3.56 / 15.68 / 8.08 ps. Settled at ss the injected
       cycle is 1237.5 ps against 1250.8-1253.2 ps for the natural ones, an offset past the
       compared taps that no trim code reaches.
     - high against the 5 ps aim; the 20 ps row holds settled
     - Take the compared edges where the ring sees them, or make the multiplexer's REF and FB
       paths equal; read DJ only on a settled run.
     - loop bench: the held transistor run from its own balance until the error drifts under
       0.5 ps over the DJ span (a printed figure with a row), DJ at the calibrated code at every
       corner, the injected cycle against the natural ones.
     - open (issue "A loop that calibrates itself at every corner")
   * - R4-2
     - The chip cannot calibrate at ff: the sequencer clears TRIM to 0 and EARLY still reads 1 at
       +13 to +15 with 15.8 ps left, so the logic ends in CAL_FAIL; one code is 0.91 ps at ff,
       and the drawn pump's DN excess (-0.64 fC at zero offset) and its 3σ mismatch do not fit.
     - high
     - Remove the DN excess at its source (the UP switch turns on later in its gate's swing than
       the DN switch); size the trim for 1.3 x (residual + 3σ), for example 6 bits at the same
       LSB, with the logic widened.
     - the trim from code 0 as the logic runs it, to its reversals or CAL_FAIL, at tt, ss, ff,
       the crossings, 80 and 100 MHz and pump samples at mean ± 3σ; reach counted from the flip.
     - open (issues "The pump and the bias over temperature" and "A loop that calibrates itself
       at every corner")
   * - R4-3
     - The trim code and EARLY reads come from the behavioural settling run, whose REFO and FBO
       edges and WIN's fall are not the transistor circuit's; it balances at 5.6 / 4.3 / 15.8 ps,
       the held transistor runs at about 3.8 / 2-4 / 6-12 ps.
     - high
     - Read EARLY and take the trim code on the transistor MDLL (the held deck side by side at
       the code and its neighbours); fit the behavioural edges and WIN's fall to the transistor
       benches.
     - loop_trim_flip read on the transistors; a row holding the settling run's balance to the
       transistor run's within 2 ps.
     - open (issue "A loop that calibrates itself at every corner")
   * - R4-4
     - The corners hide the bias current's drift: IREF is 13.3 µA at ss, -40 °C and 31.4 µA at ff,
       105 °C, 1.71 V. At ss, -40 °C the UP switch path adds almost no charge (dead_zone 0.405,
       gate width 51.7 ps) and the model locks at none of 80-100 MHz; at ff, 105 °C, 1.71 V the
       hold levels rise to 0.787 / 0.947 / 1.107 V, ring_hold_cover is 0 and 80 and 85 MHz are
       contained in no band.
     - high
     - A bias whose pump and ring currents and hold levels hold over temperature, or track what
       they must; pump switches that conduct at ss, -40 °C, 1.71 V over 0.5-1.2 V; an ICP range
       with room at both ends; the crossings as rows.
     - model, loop, deadzone and ring benches at ss, -40 °C and at ff, 105 °C, 1.71 V with the
       bias block's own IREF; lock, bandwidth, containment and dead-zone gain judged at both.
     - partly met. Rows at both crossings (run BA, extracted pump): dead_zone_cold 0.897 and
       dead_zone_hot_low 0.824, hold cover 1 at both (ring bench and model), model failures 0,
       every reference contained and locked, peaking 0 dB; IREF 19.55-21.04 µA and the hold
       levels within their rows over -40 / 105 °C and 1.71 / 1.89 V at every corner. Not met:
       bandwidth_min_cold 1.79 MHz (run kv5/m_ss), and at ss, -40 °C the drawn pump's switch
       skew (gate width 51.65 ps, early_vs_zero -15.71 ps) leaves the model's trim on its last
       code (pending keys gavotte:spec:bandwidth_min_cold and crossing-pump-switch-cold);
       the crossings of passives against transistors in doc/notes/crossings.md
   * - R4-5
     - The logic bench runs on a model of the undrawn pump (tests/cases/model_ff.json: q0
       -0.401 fC, flip at 0), so its trim lands near +14.8 and passes; the model comparisons use
       stepped-less-held responses, so the balance and trim code drop out, and the model's trim
       sits 4-5 codes from the loop's.
     - medium
     - Model cases regenerated from the model bench on the current cells, a logic bench that
       fails on stale ones, and a row comparing the model's settled code and balance with the
       transistor loop's.
     - the logic bench at ff on the new files; a model-versus-loop row for the trim code (±1) and
       the balance (±2 ps).
     - open (issue "A loop that calibrates itself at every corner")
   * - R5-1
     - select_margin was read only in the windows after two calibration passes, which leave REF
       25-32 ps after FB; the restart window, where REF leads FB by 13 ps, was counted and not
       measured, and the row went from 96.7 ps (missed) to 102.4 ps (met) at ss with no change to
       the circuit.
     - high
     - Measure the margin with REF at set offsets either side of FB and in the restart window as
       it comes; the least of them is the figure.
     - div bench (select_margin).
     - not met (pending): select_margin 198.8 / 70.9 / 264.3 ps at tt / ss / ff, set at ss by the restart window with REF 38 ps ahead at 800 MHz, and 43.9 ps at ss, -40 °C (schematic, runs h/div6_*; doc/notes/div8-select-margin-ref-offsets.md)
   * - R5-2
     - No circuit fault moved a row of the model: the pump-mirror fault judged a pump-bench row,
       so a characterisation that stopped reading the pump would not be caught.
     - high
     - Aim the mirror fault at bandwidth_min again, and keep pump_icp_nominal as a row.
     - fault cp_mirror_quarter on a bandwidth_min row.
     - met: the mirror fault moves bandwidth_min at tt from 2.61 to 0.91 MHz (model, scratch run fq2_tt); the model now picks ICP by the logic's own table, which it had re-derived at each corner (doc/notes/model-icp-table.md). The fault now judges the same row at the fast-hot crossing, bandwidth_min_hot_low, one model run instead of three: 0.714 MHz with the patch against 2.986 MHz without (runs fault_model_ffhot and CA, model at ff, 105 °C, 1.71 V).
   * - R5-3
     - The flow repaired and timed its slow corner at ss 100 °C 1.60 V only; at ss -40 °C 1.60 V,
       the slower library at that supply, the routed logic missed setup by 0.507 ns. The worst
       path is the sequencer's timer into the trim's last_early_q through or4/or3 gates, not the
       watchdog's output named when the finding was filed (doc/notes/flow-slow-cold.md).
     - high
     - Repair and time against both ss libraries at 1.60 V and both ff libraries at 1.95 V; the
       rows read the worse of each pair.
     - flow bench (flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast).
     - met: flow_setup_slow 0.197 ns (ss -40 °C), flow_hold_slow 0.159 ns, flow_setup_fast 2.382 ns, flow_hold_fast 0.110 ns (run h/flow_x); the old design rebuilt and timed at all four libraries gave -0.507 ns at ss -40 °C (run flow_before)
   * - R5-4
     - The trim is found once and frozen at CAL_DONE, but the offset it cancels moves with
       temperature: at ss the gap between EARLY's flip and the charge balance is -0.42 ps at
       105 °C and -34.8 ps at -40 °C.
     - high
     - Keep the sign-sign trim running after lock, at most a code every few hundred reference
       periods, so the code follows the die's temperature.
     - a run that calibrates at one end of the temperature range and holds lock while the
       parameters move to the other; the injected-cycle offset after the move as a row.
     - open (issue "A loop that calibrates itself at every corner")
   * - R6-1
     - The bias was rebuilt as two self-biased loops (rising and falling with temperature)
       summed flat, with a current-fed hold ladder, because the constant-gm current moved
       0.66-1.58 x over the crossings (R4-4).
     - medium
     - Falling loop's mirror in pfet_01v8_lvt, a 1.8 pF MOS capacitor on its high node, every
       resistor res_generic_nd (doc/notes/bias-temperature.md).
     - bias bench at every corner with rows over -40 / 105 °C and 1.71 / 1.89 V
       (bias_iref_range, bias_vhold_*_range, bias_start); ring bench at the crossings; the
       sixth reading: start-up at seven conditions with 100 ns to 1 ms ramps, ramps from a
       partly charged supply and dips, the falling loop's headroom (52 mV least, 133 mV at ss,
       -40 °C, 1.71 V) and each loop's step and impulse response (run rv).
     - reading held: no fault in start-up, headroom or stability; R6-1a and R6-1b below
   * - R6-1a
     - The low hold level's mismatch (σ 14.7 mV over 40 seeds at ff, 105 °C, 1.89 V) puts band
       15 above 640 MHz in 2 of them (653.9 and 644.2 MHz against 623.0 MHz nominal), so 80 MHz
       lies in no band for those parts.
     - high (about 5 % of parts at that condition)
     - Reduce VL's spread (longer ladder devices) or place VL lower with its 3σ counted.
     - a row taking VL and the VBR current at +3σ at ff, 105 °C, 1.89 V into band 15's check.
     - open (pending key review-R6)
   * - R6-1b
     - Both loops' currents go as 1/R, so IREF is flat only where slow devices come with high
       resistors: 25.51 µA at ss, low resistors, -40 °C, 1.89 V (limit 24 µA), and the VBR
       current spans 15.98-24.98 µA over the 40 points of the reading; at the skew corners VL
       reads 0.5747 V (sf, -40 °C, 1.71 V) and VH 1.1209 V (fs, 105 °C, 1.89 V), outside
       their rows.
     - medium
     - A reference that does not go as 1/R (or a trim); the rows at the passives crossings
       meanwhile.
     - the bias bench at the crossings of passives against transistors (``make crossings``,
       doc/notes/crossings.md).
     - open (pending key review-R6)
   * - R6-2
     - The PFD's detector now leaves reset a period before its window and its clocks are gated
       by WIN through a pass gate (doc/notes/pfd-window-recovery.md), because at ss, -40 °C its
       flops were still recovering from the window's reset release as REF arrived.
     - medium
     - Released by the stretched window's clear pulse, a period ahead of the next window.
     - pfd, pfdearly and deadzone benches at the corners and crossings; the sixth reading.
     - reading held: R6-2a below; a REF edge arriving while the pass gate switches and a WIN
       that reopens within the clear pulse were not simulated
   * - R6-2a
     - Nothing clears the detector's flops at power-up, and with the detector released while
       WIN is low a flop that comes up set holds UP or DN through the bias settle and the whole
       band search (WIN stays low until ALIGN). With HOLD on, VC sits off the hold level by up
       to +344 / -343 mV at ss, -40 °C, 1.71 V (+123 / -140 mV at tt), so the search measures
       bands and κ at wrong levels (band 0 at 100 MHz gets ICP code 6 in place of 3). Before
       R6-2 the window term held the flops in reset while WIN was low.
     - high
     - Hold the detector in reset while INJ is low or HOLD is high (a port from the logic).
     - the pump's start-up bench with each detector flop forced set at power-up, at each HLEV,
       VCP within 10 mV of VHOLD.
     - open (pending key review-R6); seen in the loop bench's high-hold-level deck at ff, DN set
       from the operating point, VC 0.954 V (run hl/h, pending key loop-hold-level-ff)
   * - KC-1
     - At ss the kit's cells as laid out made W settle after PH4, so the window opened after
       the natural edge.
     - high
     - Drawn W flop.
     - div_window_open; make acquire.
     - div_window_open met at tt, ss, ff; acquire_windows open (pending)
   * - KC-2
     - A REF late inside the window lost the input gate's self-hold race with WIN's fall; DN
       ran alone.
     - high
     - A delayed copy of WIN holds the gate's window term.
     - pfd bench case S (pfd_late_win_*).
     - met at tt, ss, ff (run CE)
