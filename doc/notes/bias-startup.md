# bias: start-up device tied to the core stacked two diodes at slow-cold

**Seen.** First cut of `cells/bias.spice`, start-up device MS3 from PG (the PMOS mirror gate) to
NG (MN1's gate), bias bench at `--corner ss --at temp=-40` (1.71 V): the `.op` and the 10 us
ramp both settled at IREF = 0.22 uA, VBR = 0.62 V, supply current 6 uA, with SX (the start-up
sense node) at 1.66 V, i.e. start-up still on. `started` printed 1, because the reference `.op`
had landed in the same state. tt, ss and ff (1.71 V, 105 C and 1.89 V, -40 C) were at 20 uA.

**Cause.** With MS3 on, PG and NG are shorted: MP2 (a PMOS diode) feeds MN1 (an NMOS diode)
through MS3, so the supply holds one |Vtp| + Vtn stack. At ss and -40 C the two thresholds
add to about the 1.71 V supply: the stack carries a fraction of a microamp, NG stays at
0.58 V, below where MS2 (the sense device) pulls SX down, and the state is stable.

**Fix.** MS3's source moved to VSS: it pulls PG down alone, MP1 drives MN1, NG rises and MS2
turns the path off. The bench now also refuses (`started = 0`) a `.op` whose IREF is below
10 uA, so a reference that is itself the dead state no longer passes. After the fix the bias
bench gives IREF 13.3 uA and `started = 1` at ss, -40 C; 29.5 uA at ff, 105 C, 1.71 V; 20.2 uA
at tt. With MS3 removed the tt bench prints `started = 0` (start_dev_pct 100), so the
transient does exercise the start-up path.
