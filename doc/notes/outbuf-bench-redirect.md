# outbuf bench: a `>` inside a `.control` line is a redirection, not a comparison

**Seen.** First cut of `benches/outbuf.sp` took the slower edge and the worse delay error with
`let edge_r = 1e12*(tr1 > tr2 ? tr1 : tr2)` and `let err = abs(err_r) > abs(err_f) ? ...`. The
run raised no error, but the run folder of the outbuf bench at tt held new files named `tr2`,
`edge_f` and `abs(err_f)`, and `edge_ps` equalled the rise time alone (60.98 ps, the value of
`tr1`), while the fall was measured separately at 45.0 ps.

**Cause.** ngspice's front end reads `>` on any control line as output redirection: the line
was cut at the `>`, the rest became a file name, and what was left (`1e12*(tr1`) was still
evaluated. `if worst > 5` is safe (the `if` command parses its own condition), `let` is not.

**Fix.** The bench builds a vector and takes `vecmax`, and chooses between rise and fall error
with the `ge` operator (`let pick = abs(err_r) ge abs(err_f)`); no `>` is left in a `let`.
The meas lines are sent to `/dev/null` on purpose, since their `name = value` echo would
otherwise be read by signoff as figures. After the fix the run folder holds only run.sp,
cells.spice and the logs, and `edge_ps` is the slower of rise and fall (rise at tt, 50.5 ps).
