# Crossings: the passives against the transistors

**Seen.** `make crossings` (run X1, the tree of commit f301665, extracted pump and the other
blocks' schematics; model figures from the sampled model) records two failures that the sign-off
corners do not show, because those pair slow devices with slow passives and fast with fast:

| crossing | bench | figure | row |
|---|---|---|---|
| ss devices, fast passives, 105 °C, 1.71 V (and its -40 °C and 1.89 V points) | bias | IREF 23.76-25.51 µA | bias_iref_range, 16-24 µA |
| ff devices, slow passives, -40 °C, 1.89 V | model | window: REF only 21 ps after FB, the ring did not wait for it | model_failures, 0 |

**Cause.** Both bias loops set their current as a voltage over a res_generic_nd, so IREF goes as
1/R. At the sign-off corners the resistor's spread cancels the transistors' (slow devices come
with high resistors), and at this crossing it adds (review finding R6-1b, doc/notes/review-R6.md).
At ff with slow passives the select window closes soon after FB (div_b_minus_a -163.7 ps there,
-172 ps at ff), so the model's window deck, which sets REF late by 67-124 ps, finds a ring that
did not wait; the model then fails to characterise and prints no loop figure at that crossing.

**Fix.** Not made. The bias needs a reference that does not go as 1/R, or a trim; the window's
late side is the div bench's pending row div_b_minus_a. Both stand on the pending list (keys
crossings and review-R6).
