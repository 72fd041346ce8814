# dutycmp: decision windows short at ss

With the per-trial windows of 6, 16, 14, 11 and 9 reference cycles, the averager bench gives
window_margin_min_cycles = -1 at ss (ss transistors, 105 C, 1.71 V, res and cap high). Bits 3, 2 and
1 settle within a quarter LSB one cycle after their decisions (14, 12 and 9 cycles against 13, 11 and
8), and the error at bit 3's decision is 0.295 LSB. The row duty_window_margin is missed there. It is
met at tt (1), ff (2) and at ss with -20 C (0).

The windows were derived at ss and -20 C, taken then as the averagers' slowest case. At 105 C the
averagers are slower still (slow time constant about 150 ns against 140 ns), so the cold crossing is
not the slow end.

From the same ss run, windows of 6, 17, 15, 12 and 9 cycles (59 in all) give a margin of at least
0 in every case, but bit 0's error at its decision is 0.259 LSB once bit 1's remaining error is
added. Windows of 6, 17, 15, 12 and 10 (60 in all) keep every decision under 0.25 LSB with earlier
errors added, 0.226 at worst (ss). A shorter averager time constant would also serve, at the cost of
ripple. We took the second: the logic's windows are now 6, 17, 15, 12 and 10 cycles (60 in all, against
80 for five 16-cycle trials). The averager bench then gives window_margin_min_cycles = 0 at ss, 2 at
tt, 3 at ff and 1 at ss with -20 C, and residual_max_lsb 0.226, 0.104, 0.046 and 0.187 LSB.

    python3 -m alsring.trim --settle --corner ss
    signoff sim signoff/alsring.toml averager --corner ss
