# loop: the 5 µs run outlasted its time-out

In a CI run at commit e4f55fb, `loop` at tt had not finished after its 40-minute time-out, with
31.5 CPU-minutes spent after 35 minutes while eight other runs shared the machine. The same 5 µs
deck had taken 20.4 CPU-minutes at commit f1af0e1 (runs at that commit), so the whole-transistor run
had no room for a slower or busier machine. The lock settles within 37 cycles (1.5 µs), and the
flag and the static error are judged over the last 1.5 µs, so the run now stops at 4 µs, which
still leaves 1 µs between lock and the judged window. The time-out is 60 minutes, because the
recorded run at commit 8c13c5c took 34.5 CPU-minutes on a machine at about half its earlier speed
(runs/loop-tt-n32.log). The run time against the 25-minute budget stands in the pending list.
