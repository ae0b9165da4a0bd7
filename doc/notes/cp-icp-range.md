# cp: the ICP DAC could not follow kappa across corners

**Seen.** The first ICP DAC set Ir = 40 + 8 x code uA (run pump, tt: icp0_ua 39.96 to icp7_ua
95.64 at 0.85 V), a range of 2.4x. Kappa (Kv/f of the band in use) is about 0.16-0.3 /V at ss,
0.28-0.52 /V at tt and 0.9-1.5 /V at ff (ring benches, doc/notes/dline-kappa-corners.md). The
loop model at tt, on the cells before this change, already needed ICP 0 at every reference and
still reached 8.02 MHz at 80 MHz. At ff, ICP 0 left G at 0.75-0.83 (bandwidth 23-24 MHz).

**Cause.** Icp x kappa sets the loop gain, and kappa spreads over 9.4x between ss and ff. A
linear DAC from 40 uA covers neither the low currents that ff needs nor the fine steps that
the calibration needs at the bottom (8 uA on 40 uA is a 1.2x step, 8 on 88 a 1.09x step).

**Fix.** Ir now runs from 12 to about 92 uA in seven steps of about 1.35x. A fixed 12 uA mirror
and seven step mirrors, each 4/1.7 fingers of about 2 uA, feed NR. Each step is closed by a
static network of nfet switches that conducts for every code at or above the step, so the
three ICP bits need no decoder. ICP still scales the reference side only, and every code uses
the same output pairs (DR-10). The trim DAC was not changed. It follows Ir, so its range in
percent stays the same at every code.

Pump bench (`signoff sim signoff/gavotte.toml pump --corner C --samples 0`), trim 0,
VCP = 0.85 V, Icp = (Iup + Idn) / 2 in uA. The last column is the same bench on the cells
before this change, the others on the cells as of this note.

| ICP | tt | ss, 1.71 V, 105 C | ss, -40 C | ff, 1.89 V, -40 C | ff, 105 C | first DAC, tt |
|---|---|---|---|---|---|---|
| 0 | 11.74 | 12.22 | 11.59 | 11.18 | 11.89 | 39.96 |
| 1 | 15.65 | 16.28 | 15.44 | 14.91 | 15.85 | 47.93 |
| 2 | 21.52 | 22.37 | 21.22 | 20.50 | 21.78 | 55.90 |
| 3 | 29.33 | 30.49 | 28.92 | 27.95 | 29.69 | 63.86 |
| 4 | 39.09 | 40.63 | 38.54 | 37.24 | 39.57 | 71.81 |
| 5 | 52.74 | 54.82 | 51.99 | 50.25 | 53.38 | 79.76 |
| 6 | 70.28 | 73.04 | 69.14 | 66.95 | 71.14 | 87.70 |
| 7 | 91.68 | 95.25 | 90.05 | 87.34 | 92.81 | 95.64 |

The largest |Iup - Idn| over the eight codes (icp_mm_max_pct) is 0.94 % at ss, 105 C and
1.2 V, and at most 0.65 % in the other four columns over 0.5-1.2 V.

The steps are 1.33-1.37x, except 1.30x from ICP 6 to 7. The top step is two fingers short of
geometric. With 13 fingers, code 7 reached 99.6 uA at ss and 1.2 V, where XMPCU ran out of Vsd
and the mismatch of that code was -1.11 % (scratch operating point, ss, 1.2 V). With 11 fingers
it is -0.97 % (same deck), close to the -0.96 % of the first DAC's code 7.

Icp x kappa reaches 15.2 uA/V at the lowest kappa (ICP 7, kappa 0.16 /V, ss) and 16.8 uA/V at
the highest (ICP 0, kappa 1.5 /V, ff). In between the logic can hold it within one step of
about 1.35x. This is a hand estimate from the kappa figures above, not a loop run.

## Lowest code

At ICP 0 the reference runs at 12 uA and its devices approach weak inversion. The operating
points below come from a scratch deck of the cell alone with each code in turn, as the pump
bench drives it.

| At ICP 0 | tt, 0.85 V | ss, 105 C, 1.2 V | ss, -40 C, 0.5 V | ss, -40 C, 1.2 V |
|---|---|---|---|---|
| Vsd of XMPU (V) | 0.199 | 0.239 | 0.149 | 0.145 |
| Vds of XMND (V) | 0.386 | 0.468 | 0.331 | 0.338 |
| Vds of XMNCD (V) | 0.450 | 0.719 | 0.164 | 0.835 |
| Iup - Idn over mean (%) | -0.02 | -0.07 | +0.01 | -0.20 |

VCPB comes from the diode XMPB at Ir/8, and its Vsg fell faster with the current than the
cascode's. With the new DAC alone, the main PMOS pair kept only 0.088 V of Vsd at ICP 0 (ss,
-40 C) and the mismatch of that code was -0.96 % at 1.2 V, because the source's output
resistance collapsed at the edge of saturation. XMNB3 now adds a fixed 2 uA to XMPB from the
buffer's bias VBN, and XMNB2 is 5/3 instead of 6/3, so VCPB at code 7 is unchanged (-0.97 % at
ss, 105 C, 1.2 V before and after, same deck). The NMOS side has more room at ICP 0 than at
the top code because VCN is fixed. The switches and the buffer carry less current than
before.

Random mismatch grows as the overdrive falls. From the steps of the scratch deck at tt, gm/Id
is about 18.8 /V for the NMOS pairs and 15.7 /V for the PMOS pairs at 12 uA (11.0 and 10.1 /V
at 64 uA, 14.8 and 13.3 /V at 29 uA). With the kit's Avt of 3.36 and 5.86 mV um on 150 and
240 um^2, sigma(dI/I) at ICP 0 is 0.73 % for the NMOS pairs and 0.84 % for the PMOS pairs,
1.11 % in all by hand (0.91 % at 29 uA).

| Mismatch at tt, 40 samples | Icp (uA) | sigma (%) | worst mean +- 3 sigma (%) |
|---|---|---|---|
| bench code 3, cells before this change | 63.9 | 0.59 | -2.15 |
| bench code 3, this change | 29.3 | 0.92 | +2.96 |
| ICP 0, hand estimate | 11.7 | about 1.1 | about 3.4 |

The two bench rows are run pump, tt, `--samples 40`, over 0.5, 0.85 and 1.2 V. In the second
run the largest |mismatch| over all eight codes (icp_mm_max_pct) reaches 2.84 % in one of 40
samples. By the estimate, ICP 0 misses the sigma budget of 1.0 % that DR-10 sets, while mean +- 3
sigma stays inside the 5 % limit. pump_mismatch is judged at the bench's code 3, which is now
29.3 uA instead of 63.9 uA, so that row reads higher than before.
