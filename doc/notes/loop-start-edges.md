# loop: the reference ran before fb's first edge

The first loop bench started the reference as a free-running pulse, placed so that one of its edges
came 1 ns ahead of an fb edge found in a pump-off run. The reference's earlier edges reached the
detector before the counter had made a full count, and fb also rises once as the counter's reset ends.
The detector then held up or down for up to a reference period and the pump moved vctrl well away
from the preset before the first compared edge. In the recorded tt run (N = 32, schematic) the first
compared error was 725.4 ps instead of 1 ns, and a 300 ns closed run at tt with the pump enabled and
the reference started at 1 ns took vctrl from 0.915 V to 1.083 V within 50 ns.

The bench now holds the reference low until fb's first edge and gives every fb edge before the first
full count a reference edge of its own, so the detector starts idle. Two short pump-off runs at the
preset measure the clock, and the second is made at the control voltage moved by the frequency error
over Kvco. A 1.5 us loop run at tt (schematic) then gave a first compared error of 997.8 ps, with the
clock at 799.951 MHz in the second open run.
