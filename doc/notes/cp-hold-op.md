# cp: a second operating point of the buffer in HOLD at ss

**Seen.** Loop bench at ss (band search, commit 7e3b6ea plus the stalled-ring operating point):
with HOLD on and VCP left free for the operating point, VC measured 0.871 V at HLEV 00 (VHOLD
0.615 V) and 0.971 V at HLEV 10 (VHOLD 1.000 V); only HLEV 01 (0.807 V) came out right, so the
band's frequency did not rise with the hold level and the search stopped. A scratch copy of
the HLEV 00 deck with VCP and VC forced to 0.65 V for the operating point settled at VCP 0.615 V,
VC 0.617 V within 25 ns.

**Cause.** Not traced to a device yet. The folded-cascode buffer with its two input pairs has
more than one DC solution when its input pair is swapped to VHOLD; gmin stepping lands on one
where the output does not follow VHOLD. A transient from a forced start does not go there.

**Fix (bench).** benches/loop.py forces VCP and VC, for the operating point only, to the hold
level as the bias's ladder makes it (0.65, 0.85, 1.05 V x VDD / 1.8 V). **Open (circuit):**
whether the pump's buffer can stick there from a real power-up; the pump bench checks HOLD only
at its operating points. Listed in signoff/pending under pump-hold-startup.
