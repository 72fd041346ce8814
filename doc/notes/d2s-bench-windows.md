# d2s bench: fixed measurement windows lost the output edges

The first benches/d2s.sp took the output's falling edge after a time half a period past the input's
rising crossing. Slower versions of the converter, with 600 ps to 800 ps of delay at tt, had their
edges fall outside those windows, and ngspice reported "out of interval" or paired an edge with the
wrong cycle.

All crossings are now taken after the same settling time, and the delays, high time and edge time
are reduced modulo the period. This holds for any delay shorter than one period.
