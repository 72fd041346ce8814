# logic: locked rose before the duty was trimmed

Closed around the model, locked rose at 23.4 µs after the release of rst_n at tt and N = 32, and the
duty search ended 81 cycles later. A PHY that starts its lanes on locked gets an untrimmed clock for
those 3.2 µs, near 53.6% duty with the typical parameters.

We added `ready`, an output pin and bit 14 of the status register, high when locked and duty_done
are both high. It is the AND of the two flops and the watchdog's override, not a flop of its own.
A registered ready falls one refclk cycle after locked on a relock, and it cannot fall at all while
the reference is stopped, because every refclk flop is frozen then. The AND cannot glitch, because
duty_done only clears a cycle after lock_held has fallen, and lost_fb only lets go after the refclk
side has cleared lock_held. With the trim override set, duty_done and so ready rise in the cycle
after lock.

| status bit | field | reset |
|---|---|---|
| 0 | locked | 0 |
| 1 | lost (sticky, cleared by writing 1) | 0 |
| 2 | cal_fail | 0 |
| 3 | band_done | 0 |
| 4 | duty_done | 0 |
| 8:5 | band | 0 |
| 13:9 | duty | 16 |
| 14 | ready | 0 |
| 15 | reads 0 | 0 |

The cases below come from `python3 -m alsring.rtl` (logic in Icarus, loop model around it, tt
parameters and bands). Every change of the ready and locked pins is logged
with its time, so a pulse of any width would be counted.

| case | result |
|---|---|
| ready_cold | ready rises 81 cycles after locked, at 26.64 µs, in the cycle duty_done rises, one rising edge, and it matches locked and duty_done in every cycle |
| ready_reference_stop | ready falls 0 ns after locked when the watchdog acts on a stopped reference, stays low through the 10 µs stop, and rises once, 24.18 µs after the reference returns |
| ready_n_change | N from 16 to 32 while ready: one fall, 0 ns after locked, and one rise at 24.26 µs after the write, at the end of the new trim |

We checked the cases against three altered copies of the logic, each run with
`python3 -m alsring.rtl --rtl DIR`. Ready without the watchdog's override held high for 9.8 µs into the
stop and failed ready_reference_stop. A registered ready fell 40 ns after locked and disagreed with
locked and duty_done for one cycle, which failed all three ready cases. A timeout of 874 cycles
failed both timeout cases.

Since then the duty search's windows shrink with the bit's weight (note "logic: duty search windows
by bit weight"), and ready_cold rises 61 cycles after locked, at 25.84 µs.
