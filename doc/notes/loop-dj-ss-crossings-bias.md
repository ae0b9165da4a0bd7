# Loop: DJ at ss, and the bandwidth at the crossings, on the crossings' bias and PFD

**Seen.** Run BA (`make signoff` on the work tree of commit 5f30338, the bias of two summed
self-biased loops and the PFD released a period ahead of its window; the loop bench on the
extracted pump and the other blocks' schematics) gives dj_injected 20.36 ps
at ss against 20 ps, where run t4 on the former bias and PFD gave 19.38 ps. tt and ff hardly
moved (2.86 and 5.21 ps against 2.83 and 5.22 ps). The new row bandwidth_min_cold reads
1.51 MHz at ss, -40 °C, 1.71 V against 2 MHz on the sampled model, while bandwidth_min at ss rose from 1.85 to
2.24 MHz and is met.

**DJ at ss.** The held transistor run's periods over the DJ span are:

| cycle | injected | natural (six) | last before the next injection |
|---|---|---|---|
| period, ps | 1237.1 | 1250.2-1251.3 | 1257.4 |

The error at the compared edges still drifts from -4.5 to -1.1 ps over the span, so the loop has
not settled when DJ is read (review finding R4-1), and the injected cycle is 14 ps short of the
natural ones, the offset past the compared taps that no trim code reaches. The loop runs at ICP
code 6 in band 0 there; which of the changed blocks moved the figure by 1 ps was not traced
further. Both causes are in the issue on the loop
calibrating itself, which reads DJ on a settled loop and removes the offset, so the row is listed
and not mended here.

**Least bandwidth at ss, -40 °C.** At 90 MHz the model locks in band 4 at VC 0.864 V, 9 mV above
the middle hold level. The model's Kv is the secant between two of the three levels, so just
above VM it takes the VM-VH secant (κ 0.426 /V) where the other four references sit on the
VL-VM secant (κ 0.84-0.90 /V). The logic's ICP table then gives code 3 for that band's count
spread of 19, where this condition's pump would take code 4. The same step in κ at VM set
bandwidth_min at ss to 1.85 MHz on the former PFD.

**Attempt 1: a finer Kv(VC) in the model.** The model bench now measures bands 0 and 15 also
halfway from VM to VL and to VH, so each band's rate has five points and Kv is the secant between
neighbouring ones (commit "Model: the ring table at five levels"; runs kv5/m_tt, kv5/m_ss and
kv5/m_ff, `signoff sim signoff/gavotte.toml model --corner c`, which also ran each row's
crossing). Band 4 at ss, -40 °C then reads 566 / 652 / 717 / 753 / 779 MHz at 0.609 / 0.732 /
0.855 / 0.956 / 1.056 V, a slope of 697, 527, 356 and 260 MHz/V from one point to the next, so
the ring's gain really does fall steeply above VM in the cold and the step was not the secant's
alone.

| figure (model) | tt | ss | ff | ss, -40 °C | ff, 105 °C, 1.71 V |
|---|---|---|---|---|---|
| bw_min, three levels (run BA) | 2.65 | 2.24 | 5.18 | 1.51 | 2.59 |
| bw_min, five levels | 3.15 | 2.59 | 4.59 | 1.79 | 3.05 |
| bw_max, three levels (run BA) | 6.00 | 5.19 | 7.48 | 4.71 | 6.65 |
| bw_max, five levels | 4.72 | 4.04 | 8.52 | 3.83 | 4.94 |

The least bandwidth at ss, -40 °C rises to 1.79 MHz and still misses 2 MHz. At ff the 80 MHz
reference locks in band 15 at 0.655 V, between VL and the new lower point, where the ring's slope
is 1000 MHz/V against 923 MHz/V on the VL-VM secant, and its bandwidth reads 8.52 MHz against
8 MHz. The three-level table hid that miss. The five-level table is kept, and bandwidth_max at
ff is on the pending list with bandwidth_min_cold. Note that at 100 MHz on ff the loop bench reads
a transistor Kv of 927 MHz/V at 0.83 V (run BA), closer to the three-level secant (923 MHz/V) than
to the five-level one (846 MHz/V); the loop bench takes its rate from the natural edge of the
injected ring, not from the free-running ring deck, and that difference was not traced.

**Still open.** Both misses come from one ICP code for the whole band: the logic picks ICP from
the count spread between VL and VH, while the ring's gain at the lock voltage is about 1.3 times
its mean (757 MHz/V over VL-VH in band 15) at ff near VL and about 0.75 times it (476 MHz/V in band 4) at ss, -40 °C just above VM. An ICP choice from the
spread on the half of the range where the loop locks, or finer ICP steps, would take both into the
2-8 MHz range; neither is tried yet.
