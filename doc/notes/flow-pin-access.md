# flow: the first run took 12.4 CPU-minutes

The flow's first run took 12.4 CPU-minutes (7.9 minutes of wall time on two cores) against a budget
of 10. More than half of it was pin access, which the stock flow runs twice. The global router's
pass took 3.7 CPU-minutes and the detailed router's, which does not reuse the first, took 3.4.

We now skip the global router's pass in a hook before global routing and leave pin access to the
detailed router. The global route of this small block at 35% utilisation does not need it, and the
detailed router still ends with no violations. A whole run now takes 7.0 to 8.5 CPU-minutes and 5.2 to
6.0 minutes of wall time on two cores, with the machine's other cores busy.
