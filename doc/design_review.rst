Design review: second reading of the plan
==========================================

Five cases from a second review of the plan (by reading; nothing was simulated for it). Each
case below held for the plan as written; it is entered here in the project's own words, with
the check that now covers it and that check's state. The first review's findings (DR-1 to
DR-14) and their tests are in the review table (doc/review.md).

R2-1  The select window's delay budget
---------------------------------------

The plan allowed 325 ps of common delay spread in the select counter. A common delay moves
the select's rise and fall by the same amount, so it shrinks the early margin *a* and grows the
late one *b* together; with a >= 100 ps, b <= 525 ps and b - a >= 100 ps at 800 MHz the
spread that fits is (425 - 100) / 2, about 162 ps. With a larger spread, a REF that leads FB
by less than *a* during acquisition can see the select fall before FB has risen: the
multiplexer output drops and rises again, an extra clock edge.

Design: the window of cells/div8.spice is opened and closed by one drawn gate on a ring
phase, and the select is held until FB has risen (the FB hold term), so its fall follows FB's
rise for any REF lead up to *a*.

Check: the div bench prints a_ps, b_ps and b_minus_a_ps at 640 and 800 MHz, and injects REF
early by *a* - 30 ps at each corner; extra_edges counts runts and extra edges at the
multiplexer output, fall_after_fb_ps the select's fall after FB's rise (own rows
div_early_ref_edges, div_fall_after_fb, div_window_quarter, div_b_minus_a).

State (schematic; runs div at tt, ss, ff, commit 9a31b6c): the select falls 254, 429 and 210 ps after FB
has risen; extra_edges is 0 at tt and ff and 1 at ss (not traced yet); a/T reaches 0.278 (tt)
and 0.315 (ff) at 640 MHz and b - a is -8 ps (tt) and -123 ps (ff). The last three are listed
in signoff/pending.

R2-2  Band search containment between the hold levels
------------------------------------------------------

The logic searches the band at 0.85 V and then requires the target inside the band's range
between the hold levels 0.65 and 1.05 V. That is 0.4 V of the 0.7 V control range; bands
that overlap by the required share over 0.5-1.2 V can still leave frequencies that no band
contains between 0.65 and 1.05 V, so calibration would fail for some references between 80
and 100 MHz although the bands cover them.

Check: the ring bench prints hold_overlap_pct (least overlap of adjacent bands' 0.65-1.05 V
ranges) and hold_cover (1 when the union of those ranges covers 640-800 MHz) at every corner;
the loop bench's band search fails when the target is not contained (own rows
ring_hold_overlap, ring_hold_cover).

State (schematic; signoff run, commit daf514d): hold_overlap_pct 60.1 / 14.0 / 82.6 % and hold_cover
1 / 1 / 0 at tt / ss / ff. At ff the slowest band is at 710 MHz at 0.65 V, so references from
80 to about 89 MHz fall in no band's hold range: listed in signoff/pending.

R2-3  Model agreement is weak evidence of the loop gain
--------------------------------------------------------

Injection resets the ring's phase every reference period, so after a reference phase step
the first error the PFD sees equals the step whatever the loop gain; only the later errors
(about G times the step, then decaying) carry the gain. A comparison of model and transistors
by the largest difference as a share of the step passes with the gain wrong by a factor of
two, and even with no correction at all.

Rule for the model and loop benches (not built yet): besides the locked comparison, fit G
from the errors after the first, in the model and in the transistor run, and fail the loop
bench when the two differ by more than 20 %. Listed in signoff/pending until the model
exists.

R2-4  The transistor arbiter that steers the trim
--------------------------------------------------

The sign-sign trim follows EARLY, so the offset left after trim is wherever the transistor
arbiter flips. Presetting TRIM in the loop bench, or closing the logic around the model's
own EARLY, never exercises that arbiter: an inverted EARLY or a flip point several ps off
would pass every other check.

Check: the deadzone bench records EARLY at each offset from -5 to +5 ps, at every corner, and
prints early_flip_ps (the flip point), early_sign_ok (1 when it flips once, with the right
sign) and early_vs_zero_ps (the flip point against the zero-charge offset). Own rows hold the
flip inside +-1.5 ps with the right sign. The model's trim is to use that flip point.

State (schematic; signoff run, commit daf514d): EARLY flips once, with the right sign, at +0.5 ps at tt,
ss and ff (rows deadzone_early_sign, deadzone_early_flip met). The loop bench presets TRIM to
the code that makes the charge of one comparison zero at that flip point (PFD, pump and filter
at zero offset, TRIM 0 and +8), as the sign-sign trim would settle it.

R2-5  Loss of REF with the reacting logic in the REF domain
------------------------------------------------------------

The sequencer and lock logic drive INJ, HOLD, LOCKED and LOL from the REF clock domain; the
REF watchdog sits in the CKD domain and reaches them through synchronisers clocked by REF.
When REF stops, nothing in the REF domain is clocked, so INJ stays high, HOLD stays off and
LOCKED stays high, while the ring stalls for the select time-out every reference period and
DN pumps the control voltage down.

Rule for the logic (not built yet): the watchdog's CKD-domain flop forces INJ low, HOLD on,
LOCKED low and LOL high directly, with no REF clock; the REF synchroniser only releases them
when REF returns. The logic bench gets a case that stops REF. Listed in signoff/pending until
the logic exists. On the transistor side, the select time-out that frees the ring when REF
stops is checked by the div bench (timeout_ok, DR-12).
