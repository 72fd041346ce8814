# clkout: the split-gate stage fought itself near both ends of the code range

In the version without arming devices, mid was pulled up by a PMOS on pull_up and down by an NMOS on
pull_down, nothing else. benches/clkout.sp at tt and 800 MHz showed two faults. At code 31 the rise
delay grew by 54 ps. With a stronger reset that was gone, but near code 0 the fall edge moved only
3.6 ps a step against 6 to 9 ps higher up.

At code 31 the 31-step load on ramp_fall took so long to discharge through its 1 um reset device
that pull_down was still high when pull_up fell, and the two sides fought. Near code 0 the fall ramp
finished before the rise side had let go of mid, so the fight set the edge instead of the ramp. We
put a series device in each side, driven from the input phase (arm), so only one side can conduct
at a time, and doubled the reset device. A first arm inverter of 1 um over 0.5 um was too slow for
the 9 um of gates it drives and compressed the low codes again at tt, so it is now 3 um over 1.5 um.
