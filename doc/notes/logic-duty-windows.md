# logic: duty search windows by bit weight

The duty search held every trial for 16 reference cycles, 80 cycles for the five bits. Each trial now
has its own window, set by how far the code moves into it, and the trim takes 60 cycles.

| bit | trial step from the code before | window (cycles) |
|---|---|---|
| 4 | none, code 16 already applied | 6 |
| 3 | 8 codes | 17 |
| 2 | 4 codes | 15 |
| 1 | 2 codes | 12 |
| 0 | 1 code | 10 |

The decision for a trial is still the comparator output through its two-flop synchroniser at the
window's end, so the latch is evaluated about 3 cycles before it. The windows for bits 3 to 0 are the
averagers' settling to within a quarter LSB after steps of 8, 4, 2 and 1 codes at their slowest
corner, plus those 3 cycles. We first took 16, 14, 11 and 9 from a run at ss, -20 C, but the averager
bench then found ss at 105 C slower still (14, 12, 9 and 6 cycles), so three bits came out one cycle
short there. The windows are now 17, 15, 12 and 10, which keep every decision within a quarter LSB
with the earlier trials' leftover errors added (0.226 LSB at worst, at ss). The settling figures are
in the notes "dutycmp: averager settling against the search window" and on the hot ss corner.

Bit 4's trial is code 16, and it only needs the latency because the code is now held at 16 whenever
locked is low. Before, a lock loss left the last trial or the final code applied, and the next search
stepped from there to 16, so its first trial could start a full 16 codes away. Now the code returns
to 16 in the cycle after locked falls, for a lock loss, the watchdog, a restart or an N change, and
stays there through the preset, band search and lock declaration (over 10 µs). With the duty override
set, the register's code is applied as before. While the watchdog holds locked low with refclk
stopped, the code cannot move, since it is a refclk flop. It returns to 16 once refclk runs again
and the sequencer clears its lock, long before the next search.

The search reads the sequencer's locked flop, so it begins one cycle after lock is declared, and
ready rises 61 cycles (2.44 µs) after locked. The same table is `DUTY_WINDOWS` in the loop model,
whose Python sequencer uses it, and a unit test checks that the logic's table agrees with it.

## Cases

The figures come from `python3 -m alsring.rtl` (logic in Icarus, loop model around it, tt parameters
and bands, N = 32). A trial's length is counted from the duty output and duty_done in every cycle.

| case | result |
|---|---|
| duty_above | code 16 held from enable to lock, trials 16, 8, 12, 10, 11 for 6, 17, 15, 12 and 10 cycles, final code 10 as the model's comparator gives |
| duty_below | trials 16, 24, 20, 22, 21 for 6, 17, 15, 12 and 10 cycles, final code 21 as the model's comparator gives |
| duty_relock | trimmed to 10, then inphase held low for 4 cycles. Locked falls once, the duty output is 16 40 ns later and holds to the relock, the new search runs 16, 8, 12, 10, 11 in the same windows, and ready rises once, at the trim's end |
| ready_cold | ready rises 61 cycles after locked, at 25.84 µs from the release of rst_n |

We checked the cases against two altered copies of the logic with `python3 -m alsring.rtl --rtl DIR`.
The previous search (16-cycle trials, code kept on a loss) failed duty_above, ready_cold and
duty_relock, where the code stayed 10 for 20.72 µs after locked fell and jumped to 16 only at the
relock. The new windows with the code kept on a loss failed duty_relock the same way.

## Start-up with the shorter trim

`python3 -m alsring.cosim --n 32 --corner C` closes the model around the logic. Times are from the
release of rst_n for the cold start and from the register write for the relock to N = 16.

| corner | lock_us | ready_us | relock_us | relock_ready_us |
|---|---|---|---|---|
| tt | 23.42 | 25.84 | 21.44 | 23.86 |
| ss | 20.74 | 23.16 | 20.56 | 22.98 |
| ff | 23.50 | 25.92 | 20.88 | 23.30 |
