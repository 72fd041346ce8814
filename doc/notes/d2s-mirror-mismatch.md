# d2s: mirrored pull-ups and pull-downs turned mismatch into duty error

The first converter used an NMOS pair with diode-connected PMOS loads, and mirrored those currents
into two rail-to-rail nodes, each pulled up by one mirror and pulled down through a second NMOS
mirror. Without mismatch, benches/d2s.sp gave a duty error of 3 ps to 20 ps at every corner at 400 MHz and
800 MHz. With the kit's mismatch switched on, ten seeds at tt and 800 MHz spread the duty error
by 81 ps (one sigma), with samples at -135 ps and +109 ps.

Each output node was charged by about 30 uA and took about 300 ps to reach the next inverter's
threshold, so a current error became a time error over that whole ramp. A sweep of 10 mV gate
offsets gave about 1 ps per mV on every mirror device, and the minimum-length mirrors have 10 mV to
20 mV threshold spread. The off-side diode also recovered slowly, which kept its mirrors conducting.

We replaced the diode loads with resistors that swing the drains by about 1.1 V. The drains now drive
low-threshold PMOS pull-ups as switches, and each pull-down is gated from an inverted copy of the
other drain, so the output nodes ramp in tens of picoseconds. The same bench now gives 9 ps (one
sigma) at tt over 30 seeds.
