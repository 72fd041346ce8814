# pump: locked-state charge from a coarse time step

The first locked-state runs in benches/pump.sp capped the time step at 1 ns. At tt a single 300 ps
up pulse delivered 10.9 fC and a down pulse 9.3 fC, while the same netlist gave 6.6 fC and 6.8 fC
with a 20 ps or 5 ps cap, and the locked-cycle offsets at the window edges came out above 100 ps.
The steps grew right after the edges and the source current through the held vctrl was integrated
across them. We now cap the step at 50 ps in the pulsed runs, which agrees with the 5 ps reference
within 0.05 fC, and keep each pulsed run to a few cycles to hold the run time.

A second bench problem came from setting gmin to 1e-15: at ff the disabled operating point
converged to a false solution with 41 uA of supply current and 3.8 uA into vctrl. With the default
gmin the same point gives 0.02 nA.
