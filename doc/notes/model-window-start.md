# Model: the window deck's ring ran free because the time-out latched at the operating point

**Seen.** The model bench times the select window on the ring, counter and PFD with INJ high
and REF 600 ps later than eight ring periods. In the first deck (ALIGN over the first REF
edge) the ring ran free at 784 MHz and WIN never rose (scratch run of
model/characterise.py, tt, band 8 at 0.85 V). With the time-out cleared at the operating point
the ring still followed REF until about 18 ns, because ALIGN's release waits two reference
periods for PH6.

**Cause.** The operating point leaves the time-out capacitor charged, like a lost REF, and the
latch clears only while INJ and ALIGN are both low. ALIGN's release is retimed on the aligned
ring's PH6, which rises once a reference period.

**Fix.** The deck forces the time-out node and latch low for the operating point, keeps ALIGN
low and starts with INJ high. By the fourth REF edge the ring waits at every window whatever
state the counter powered up in, and that period is measured. The deck runs 50 s at tt.
