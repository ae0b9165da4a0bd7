# dline: the V-to-I ran out of headroom and out of threshold

**Seen.** (1) Scratch DC sweep of the dline bias at tt, VC 0.4-1.3 V, V-to-I device
nfet_01v8 W=4 L=0.5 with a res_high_po source resistor: the source stays at 0.003 V up to
VC = 0.5 V and 0.056 V at 0.7 V (2.7 uA), so nothing moves below about 0.65 V. (2) Scratch
ring sweep at tt, band 0, with the V-to-I drain on a pfet_01v8 diode: f rose 865 -> 884 MHz
from 0.5 to 0.85 V and then stayed at 884 MHz up to 1.2 V.

**Cause.** (1) nfet_01v8 needs 0.63-0.65 V of Vgs at 5 uA (W/L = 8, tt/ff -40 C); the
control range starts at 0.5 V. (2) pfet_01v8 needs 1.0-1.2 V of Vsg at 5-40 uA (ss 105 C to
ff -40 C), which puts its diode's drain, the V-to-I drain, at about 0.5-0.6 V: at VC above
about 0.85 V the V-to-I source (VC - Vgs) meets its drain and the device leaves saturation.

**Fix.** The V-to-I device and the PMOS diode it feeds (and that diode's mirror) are lvt:
nfet_01v8_lvt Vgs is 0.50-0.54 V at 5 uA over the corners, so the V-to-I is linear from
0.5 V (DC sweep: 1.5-2.0 uA at 0.5 V rising to 14 uA at 1.2 V, tt/ss/ff); the lvt diode
sits at VDD - 0.75 V, leaving the V-to-I saturated at 1.2 V. This departs from the plan's
"lvt only in the delay stages": these three devices are the stages' own current reference
and are listed as such in the cell. Without them the range 0.5-0.65 V has no gain.
