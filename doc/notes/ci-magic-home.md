# CI: Magic's extraction with HOME unset

**Seen.** `.ci/run` on a clean clone of ae14211, started with HOME unset, ran the ring, div,
inject, bias, outbuf, flow and logic benches, but no bench that simulates the extracted pump
started in its first 15 minutes. The pump's extract.log stopped after Magic's start-up lines and
no Magic process was left.

**Cause.** Magic 8.3 with the kit's magicrc segfaults (exit 139) when HOME is not set at all.
It starts normally with HOME set to an empty folder or to an empty string (runs by hand in
/tmp/mt).

**Fix.** `.ci/run` sets HOME to a new empty folder when it is unset. The next run, on a clean
clone with HOME unset, extracted the pump within its first minute.

**Again, for `make`.** `make` on a fresh clone with HOME unset (27 December, commit fe2bc60, run
mk1) failed the same way: every loop row read no value, "magic exited with -11". The
Makefile now sets HOME to a new empty folder when it is unset, for every verb.
