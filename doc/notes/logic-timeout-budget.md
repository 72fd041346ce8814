# logic: the timeout expired one cycle before the budgeted lock

The sequencer gave up on a search 750 cycles after its preset step. The cold start budget from that
step is 25 cycles of preset, 144 of band search, 204 of neighbour check, 250 of pull-in and 128 of
lock declaration, 751 cycles in all. A part that just met every line was retried and then set
cal_fail.

The timeout is now 875 cycles (35 µs), which leaves 124 cycles over the budget. Two cases show the
boundary both ways at tt, N = 32. The bench holds the model's inphase low during the first attempt
until the lock detector can declare lock at a chosen cycle, and reads the sequencer's own cycle count
to check where it landed.

| case | lock held off to | result |
|---|---|---|
| timeout_lock_874 | cycle 874 | declared in cycle 874, one preset step, no retry, locked at 37.24 µs after the release of rst_n |
| timeout_lock_875 | cycle 875 | retried after cycle 874, locked on the retry in its cycle 516, at 57.92 µs |

A search that never locks now sets cal_fail 72.26 µs after the release of rst_n (2 µs of bias and
two timeouts). The figures come from `python3 -m alsring.rtl`.
