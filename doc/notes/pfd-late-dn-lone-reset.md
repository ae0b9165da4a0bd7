# pfd: a late REF's DN waits for the whole stretch

**Seen.** offset_late_pump (the longest DN pulse of the offset sweep, at most 1000 ps) read
1109.6 ps at tt and 1531.9 ps at ss in run A, and 808.4 ps at ff in run offset_ff1. Every one of
these pulses is a lone DN: REF came after WIN fell, so only the FB flop was set and the
detector's own reset never started.

**Cause.** A lone pulse ends only when the stretched window (WSD) falls. The stretch is sized for
a comparison whose later edge clears the gate just before it closes, and a lone pulse waits for
it as well. The figures below come from a scratch deck of the offset bench's netlist in run A.
It holds the ring, counter and PFD on their loads at the 800 MHz setting of run A (band 6 at
0.942 V at tt, band 0 at 0.896 V at ss), with REF 1.5 ns after FB's natural edge. Times are
taken from FB's natural edge at the ring node d4n.

| event | tt | ss |
|---|---|---|
| FBO rise | 156 ps | 196 ps |
| FB gate output (FBG) rise | 264 ps | 351 ps |
| WIN fall | 390 ps | 547 ps |
| WIND fall (gates closed) | 472 ps | 655 ps |
| DN rise | 648 ps | 892 ps |
| WS1 fall (first stage) | 656 ps | 922 ps |
| WS2 fall | 915 ps | 1283 ps |
| WSD fall | 1221 ps | 1708 ps |
| RSTB fall | 1402 ps | 1945 ps |
| DN fall | 1750 ps | 2416 ps |
| DN width | 1102 ps | 1524 ps |

The stretch (WIN's fall to WSD's, 831 ps at tt and 1161 ps at ss) is most of the pulse, and the
path from WSD to DN's fall adds 529 and 708 ps. To meet 1000 ps at ss the pulse must lose about
530 ps.

**What the other ends can give.**
- The counter's close. DN shrinks one for one with b, but FB must clear the gate before WIND
  falls. At ss FBG rises 304 ps before WIND falls, and a close 200 ps after FB lost the FB edge
  (note "pfd: the window ended the comparison"). About 250 ps could go at ss, which leaves a
  lone DN near 1275 ps. A shorter b also narrows the range of late REF that is still compared.
- Fewer stretch stages. One stage less saves 259 ps at tt and 361 ps at ss, so ss stays near
  1165 ps. Two stages less would cut the own reset's margin (448 to 597 ps with WIN 300 ps after
  FB) below zero, and the window would again end normal comparisons (R3-1).
- The own reset cannot help, because a lone pulse never sets BOTH.

**Proposal: a lone-pulse reset.** When the first stretch stage (WS1) falls and exactly one
detector flop is set, the reset is asserted at once. Comparisons well inside the window still
end by their own reset, and WSD still blanks the rest of the window. The variants below were
simulated on copies of run A's netlist with the same deck (scratch, out
build/work/O/near_CORNER_VARIANT). None of them has been applied to the cell.

| variant | wiring |
|---|---|
| lone1 | xnor2 of UQ and DQ (SAME), or2 of WS1 and SAME (LONEB), o211ai in place of the o21ai with LONEB as its fourth input |
| lone2 | lone1 with WS2 in place of WS1 |
| lone3 | xnor2 of UQ and DQ, o21a of WS1, SAME and DONEB (HOLDB) into the o21ai's B1 in place of DONEB |
| lone4 | lone3 with WS1 through a buf_1 |
| lone5 | lone3 with the xnor2 on the buffered copies US and DS (already there for WIDE) |
| lone6 | lone5 with WS1 through a buf_1 |

| figure | base | lone1 | lone2 | lone3 | lone4 | lone5 | lone6 |
|---|---|---|---|---|---|---|---|
| lone DN, tt | 1097-1106 ps | 612-621 ps | not run | 597-605 ps | not run | 616-621 ps | 655-665 ps |
| lone DN, ss | 1523-1531 ps | 866-869 ps | 1230-1237 ps | 822-827 ps | 898-905 ps | 835 ps | 908 ps |
| RSTB rise after WIN rise, tt / ss | 161 / 216 ps | 191 / 264 ps | 264 ps (ss) | 161 / 216 ps | 216 ps (ss) | 161 / 216 ps | 161 / 216 ps |
| UP / DN, REF 147 ps late, tt | 464 / 611 ps | 478 / 627 ps | not run | 478 / 627 ps | not run | 446 / 593 ps | 460 / 622 ps (REF 162 ps late) |
| UP / DN, REF 142 ps late, ss | 635 / 773 ps | 657 / 799 ps | 657 / 799 ps | 657 / 799 ps | not run | not run | 635 / 766 ps (REF 134 ps late) |
| UP / DN, REF about 300 ps late, ss | 634 / 964 ps | 657 / 956 ps | 657 / 956 ps | 620 / 957 ps | 657 / 993 ps | 488-545 / 833-836 ps | 588-598 / 879-894 ps |
| UP / DN, REF about 100 ps early, ss | 671 / 638 ps | 696 / 661 ps | 696 / 661 ps | 695 / 661 ps | not run | 671 / 638 ps | 672 / 638 ps |
| UP / DN, REF 600 ps early (slip), tt / ss | 634 / 464, 676 / 635 ps | not run | not run | 646 / 479, 701 / 659 ps | not run | 676 / 635 ps (ss) | not run |

The o211ai of lone1 and lone2 puts a third nfet in the release path, and the reset is released
30 ps (tt) and 48 ps (ss) later at WIN's rise. The release margin is 53 ps at tt, so lone1 is
rejected. Through the o21a on DONEB (lone3 to lone6) the release is unchanged, and DONE still
rises after the comparison's own reset. The xnor2 on UQ and DQ adds 13 to 25 ps to both pulses
of a comparison, equally on both sides. On US and DS it leaves the pulses as they were.

The lone reset races the REF flop when REF clears the gate in the last few tens of
picoseconds before WIND falls. If SAME still reads one flop when HOLDB falls, the reset ends
both pulses together, earlier than the own reset would. Both pulses are then still whole and
their difference is kept (lone5 at ss, REF 294 ps late: 533 / 835 ps, a difference of 302 ps,
against 295 ps for the base at 292 ps). Lone5 ends a tt comparison with REF 147 ps late 13 ps
before its own reset, because SAME comes one buffer later. Only an REF flop whose output rises
as the reset falls would leave a runt.

Lone6 is the proposal. It ends a lone DN in 655 to 665 ps at tt and 908 ps at ss, leaves the
release and the comparisons inside the window as they were, and puts no load on UQ or
DQ. Near the close at ss it ends both pulses together 30 to 60 ps before the own reset would,
and their difference follows the offset (REF 296 ps late: 588 / 894 ps). If more margin at ss is
needed, lone3 gives 822 ps at the cost of the load on UQ and DQ. The cells it adds are an xnor2_1
(US, DS), a buf_1 (WS1) and an o21a_1 (WS1 delayed, SAME, DONEB) whose output replaces DONEB at
the o21ai.

**Still open.** No variant has been run at ff or in the pfd, deadzone, model or loop benches,
and lone6 has not been run on the slip. These runs must be made before the change is taken.
A comparison whose REF clears the gate just before it closes has a DN of up to 964 ps at ss in
the base design and 894 to 993 ps in the variants. That sets the margin left to
offset_late_pump at ss whatever ends the lone pulse.
