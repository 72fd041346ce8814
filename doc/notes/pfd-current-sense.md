# pfd: pump currents read wrongly at vctrl

The first current figures of benches/pfd.sp sensed each pump's output in series with its loop filter. At tt the up current reached only 16.6 uA of its 20 uA during a locked pulse, because vctrl moved by a few millivolts and the follower's input gates inside the pump took their share before the sense source. The trapezoidal steps also made the sensed current ring by about 7 uA from one step to the next, so a threshold crossing landed on whichever step happened to cross.

vctrl of both bench pumps is now held at 0.825 V through the sense source, so the pump's own capacitance on vctrl carries no current, and each edge is taken from charge, which the ringing does not change. We first scaled that charge by the settled current of a 3 ns pulse. The down current overshoots for about 200 ps after it starts, though, and that scaling counted part of the overshoot as a late stop (the same netlist gave -1.3 ps at tt one way and -10.8 ps the other). Each edge is now scaled by the current in the 80 ps next to it, and the settled currents give only the width difference, which the bench prints as width_skew_ps.

The time step mattered as well. With a 20 ps step limit, moving fb by 1 ps moved stop_skew_ps by 4 ps and width_skew_ps by 4.3 ps at tt. With a 5 ps limit the same 1 ps moves them by 0.03 ps and 1.0 ps, so the bench now runs at 5 ps, which takes about 70 s of CPU a corner.
