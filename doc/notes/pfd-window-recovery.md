# PFD: window gate and reset release at the slow corners

**Seen.** At the slow corners the counter opens WIN only 121 ps (ss, 105 C) and 103 ps
(ss, -40 C, 1.71 V) before FBO's natural edge. With the detector gated by WIND (WIN through a
buf_1) and released from reset by WIN's rise, the UP side of the comparison lost most of its
gain. The model bench at ss read a charge slope of 0.218 of Iup against 0.726 of Idn and
bandwidth_min 1.54 MHz (run w/m_ss of the main tree), and 0.054 against 0.580 at ss, -40 C, where
the model locked at no reference (run w/m_sscold). The deadzone bench read dead_zone 0.602 at ss
and 0.110 at ss, -40 C (runs dz3_ss, dz3_ssm40, note "PFD: EARLY not captured at ss, -40 C").

**Cause.** The buf_1 and the AND put the detector's gated clocks about 110 ps behind WIN at
ss, -40 C. WIND then rose after FBO's edge, so both flops were clocked by the window and the
charge hardly moved with the offset. The buffer was there only so that the reset, released by
WIN's rise through two gates, came first. Releasing the reset early without shortening the gate
is no cure. A cut with the reset released a period ahead (below) but WIND two gates behind WIN
(an inv_1 into a nand2_1, about 118 ps at ss, -40 C) gave dead_zone 0.142 and zero_ps 102.7 ps at
ss, -40 C (run p/dz3_sscold). With WIN straight on the AND gates the same bench gave 0.901 (run
p/dz_sscold), but a slipped window's UP then ran the whole of a. The pfd bench read slip_net_ps
299.71 ps at tt and 300.0 ps at ff (runs p/pfd_tt, p/pfd_ff), at the top of pfd_slip_up.

**Fix.** Two changes in `cells/pfd.spice` (commit 71202ac).

1. The window term of the reset is now the o21ai of WSD, WSDDB and DONEB, where WSDDB is the
   inverse of the hold pair's clkdlybuf4s50 copy of WSD. The reset is asserted from the stretched
   window's fall, as before and through the same o21ai, and released at the end of that pulse.
   DONE still holds the reset from a comparison's own reset to the stretched fall. The flops
   therefore wait out of reset from about one stretch and one clkdlybuf4s50 after a window closes
   until their next comparison, and WIN gates only their clocks.
2. WIN reaches the two AND gates through an always-on transmission gate (nfet_01v8 1.5/0.15 and
   pfet_01v8 3.0/0.15) in place of the buf_1. A scratch deck of the gate alone, driven as the
   benches drive WIN (100 ps edges through 50 ohm and 100 fF), gave this lag of the gated clock
   behind WIN, less the REF path's own delay.

| WIN to the AND gates | tt | ss | ff | ss, -40 C | ff, 105 C, 1.71 V |
|---|---|---|---|---|---|
| straight | 1.2 ps | 4.4 ps | 0.3 ps | 3.1 ps | 0.8 ps |
| inv_1 into nand2_1 | 84.6 ps | 112.5 ps | 68.0 ps | 118.1 ps | not run |
| two inv_2 | 52.2 ps | 71.5 ps | 40.7 ps | 73.8 ps | not run |
| pass gate, 0.42 / 0.42 | 51.4 ps | 73.5 ps | 36.7 ps | 84.3 ps | 40.4 ps |
| pass gate, 1.5 / 3.0 (kept) | 18.4 ps | 23.8 ps | 14.7 ps | 27.4 ps | 15.7 ps |

With the kept gate a REF leading FB by 40 ps at ss, -40 C comes 63 ps after WIN, well after
the gate's 27 ps of lag, and the slipped window's UP stays at least 15 ps under a.

**Release margin.** The pfd_release_margin row can no longer be measured as the bench defines it.
The bench reads the first rise of RSTB after 62.3 ns, in case L, against the gated REF clock's
first rise there. The flops now leave reset after window 1 and stay out of it at window 2's
opening, so RSTB's first rise after 62.3 ns is the release after window 2's own comparison, about
11 ns later. The row read -11435 ps at tt, -11899.5 ps at ss, -11130.7 ps at ff, -11973.4 ps at
ss, -40 C and -11328.7 ps at ff, 105 C, 1.71 V (runs p/pfd5_*). The hazard it guarded, a REF
already high at the window's opening that meets a flop still in reset, is now covered by the
release a period ahead. A scratch copy of run p/pfd5_sscold's deck, stopped at 64 ns and with
RSTB's release after window 1 measured, gave the release 1938 ps after window 1's WIN fall and
7532 ps before the gated REF clock at window 2's opening (ss, -40 C, where the stretch is
longest). The slip rows (pfd_slip_one_pulse, pfd_slip_up, pfd_slip_early) still read the
slipped window's UP at every condition. The row and its limit are unchanged.

**Power-up.** The flops are no longer held in reset between windows, and nothing clears them at
power-up. A flop that powers up set drives UP or DN until the first window's comparison resets
it. This was not simulated.

**Results.** `signoff sim signoff/gavotte.toml BENCH` on the netlist of commit 71202ac
(schematic PFD, drawn and extracted pump). Runs are in build/p of this branch's tree.

| figure (bench deadzone) | tt | ss | ff | ss, -40 C | ff, 105 C, 1.71 V |
|---|---|---|---|---|---|
| run | p/dz5_tt | p/dz5_ss | p/dz5_ff | p/dz5_sscold | p/dz5_ffhot |
| dead_zone (gain_ratio) | 0.886 | 0.859 | 0.821 | 0.897 | 0.824 |
| charge at zero offset (fC) | -0.0741 | -0.0143 | -0.2027 | -0.438 | +0.0497 |
| zero_ps | 2.81 | 0.54 | 8.55 | 16.21 | -1.96 |
| deadzone_early_flip (ps) | -0.5 | -0.5 | -0.5 | +0.5 | -0.5 |
| deadzone_early_vs_zero (ps) | -3.31 | -1.04 | -9.05, missed | -15.71, missed | +1.46 |
| deadzone_gate_width (ps) | +10.71, missed | -23.40, missed | +29.31, missed | +51.65, missed | +8.62 |
| deadzone_make_before_break (ps) | 70.6 | 111.0 | 43.2 | 88.9 | 60.9 |

Before the change the deadzone bench read dead_zone 0.875, 0.602, 0.840, 0.110 and 0.842 at tt,
ss, ff and the two crossings, with early_vs_zero -3.34, -1.43, -8.69, -140.14 and +1.47 ps (runs
dz3_tt, dz3_ss, dz3_ff, dz3_ssm40, dz3_ffhot). At the fast corners the gain fell by about 0.02
and early_vs_zero at ff moved by 0.36 ps, still outside its row as before. The gate width is the
pump's and is unchanged to 0.01 ps. At ss, -40 C the zero-charge offset (16.2 ps) is now the
pump's own, the figure the note "cp: steering switches at ss, -40 C, 1.71 V" of the pump's branch
works on.

| row (bench pfd) | tt | ss | ff | ss, -40 C | ff, 105 C, 1.71 V |
|---|---|---|---|---|---|
| run | p/pfd5_tt | p/pfd5_ss | p/pfd5_ff | p/pfd5_sscold | p/pfd5_ffhot |
| pfd_wide_toggle / pfd_wide_narrow | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 |
| pfd_slip_one_pulse | 1 | 1 | 1 | 1 | 1 |
| pfd_slip_up (ps) | 280.85 | 276.13 | 284.08 | 270.70 | 283.97 |
| pfd_slip_early | 1 | 1 | 1 | 1 | 1 |
| pfd_release_margin (ps) | -11435, not measurable | -11899.5 | -11130.7 | -11973.4 | -11328.7 |
| pfd_late_one_dn / pfd_late_no_up | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 |
| pfd_late_dn_spread (ps) | 0.40 | -1.07 | 1.52 | 2.65 | -0.28 |
| pfd_late_dn_close (ps) | 1355.4 | 1858.17 | 1036.61 | 1967.8 | 1209.72 |
| pfd_own_reset (ps) | 557.4 | 653.5 | 477.2 | 707.1 | 492.0 |

| figure (bench pfdearly) | tt | ss | ff | ss, -40 C | ff, 105 C, 1.71 V |
|---|---|---|---|---|---|
| run | p/pe5_tt | p/pe5_ss | p/pe5_ff | p/pe5_sscold | p/pe5_ffhot |
| early_lead / early_lag | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 |
| early_close_lead / early_close_lag | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 |
| early_close_capture_ps | 810.4 | 1155.7 | 601.3 | 1218.9 | 735.7 |

Every pfd and pfdearly row is met but pfd_release_margin. The late DN's close at ss, -40 C
(1967.8 ps against 2000 ps) is 1.7 ps later than before (1966.11 ps, run pfd4_ssm40). A first
cut that took the window term from the hold pair's clear pulse itself, a nand2 of DONEB and
HCLRB, put one gate more in the late DN's path (1370.1 ps at tt against 1345.46 ps, run p/pfd_tt),
which would have come close to the row at ss, -40 C, so the stretched fall keeps its o21ai path.

| figure (bench model) | ss | ss, -40 C |
|---|---|---|
| run | p/m5_ss | p/m5_sscold |
| charge slope, Iup / Idn | 0.755 / 0.807 | 0.569 / 0.794 |
| bandwidth_min / bandwidth_max (MHz) | 3.07 / 7.59 | 2.95 / 7.06 |
| peaking (dB) | 0 | 0 |
| lock_time (us) | 0.0625 | 0.0941 |
| model_failures | 0 | 0 |

The charge per comparison at REF offsets of -120, -80, -40, -20, -10, 0, +10, +20 and +40 ps
read -3.204, -2.224, -1.246, -0.752, -0.501, -0.250, +0.001, +0.241 and +0.672 fC at ss, against
-2.911, -1.951, -1.033, -0.606, -0.413, -0.250, -0.127, -0.052 and +0.015 fC before (run w/m_ss of
the main tree, slopes 0.218 / 0.726, bandwidth_min 1.54 MHz). At ss, -40 C it read -3.653,
-2.607, -1.694, -1.255, -1.024, -0.786, -0.556, -0.355 and -0.102 fC, against slopes of
0.054 / 0.580 before (run w/m_sscold of the main tree). ICP stays at its top code (7) at ss.
At ss, -40 C the logic chose ICP 4 or 5 and TRIM 15 at every reference, with a locked error of
2.7 to 3.3 ps, so the trim reaches the end of its range before it cancels the charge at zero
offset (-0.786 fC). Where that charge comes from was not traced in the model's deck. The
deadzone bench at the same crossing puts 16.2 ps of it on the pump (zero_ps above). The 80 MHz bandwidth at ss
(7.59 MHz) is 0.41 MHz under bandwidth_max.

**Not run.** The loop, div and inject benches were not run on the changed PFD, nor was the model
bench at tt, ff or the hot crossing. The pass gate's lag was taken from a scratch deck of the gate
alone. The power-up state was not simulated.
