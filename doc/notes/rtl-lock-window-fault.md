# Lock-window fault no longer caught at N + 1/2

The planted fault `lock_window_n` shortens the lock window's floor from 6N to N cycles. The logic
bench caught it with `false_lock_n_plus_half`: at (N + 1/2) x REF a window of N cycles counts
within one, and the alternating phase balances early and late. LOCK now also needs the raw
sextant within two neighbours over the window, and at N + 1/2 the sextant jumps by three every
cycle, so that case stays low with or without the fault. At (N + 1) x REF with the code overridden
the samples are one-sided, and once the count has raised LOL the probation and the slip sum keep
LOCK low as well.

The new case `false_lock_n_plus_one_ftl` holds the ring at 17 x REF with the FTL, which balances
early and late there, and starts the loop only once the model's ring runs, so that no start-up
count raises LOL first. With the fault LOCK comes up after the first 16-cycle window and the case
fails, and it passes on the product's RTL (single-case runs of the logic bench on a patched copy
and on `rtl/`).
