# Flow: setup miss in the lock detector's window count at the slow corner

**Seen.** The first run of the logic through the stock flow (ORFS run by hand into
build/flowtry, the platform's default adder mapping) ended routed and clean but with a worst
setup slack of -0.86 ns at the slow corner (sky130_fd_sc_hd__ss_100C_1v60, routed and extracted).
The failing path ran from the lock detector's window history (`u_lock.history_q`) to its lock
flag (`u_lock.locked_o`) in the REF domain, 11.55 ns against a 10 ns period. Eighteen endpoints
failed.

**Cause.** The platform maps every adder onto the kit's full- and half-adder cells
(`sky130_fd_sc_hd__fa_2`, `ha_4`). The count of WIDE events over the 16-period window is a
chain of them, and each full adder took 0.9 to 1.2 ns from input to SUM at the slow corner,
six in series. Timing repair can only resize such cells, not restructure them.

**Fix (flow/config.mk).** `ADDER_MAP_FILE` is left empty, so ABC builds the adders from gates.
The path to `u_lock.locked_o` then met with 1.86 ns of slack at the slow corner (run flow, routed
and extracted, the bench's design as committed). The RTL was not changed.
