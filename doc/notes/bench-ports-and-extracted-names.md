# benches: the new ports and the extraction's device names

Three bench faults showed up once the ring had its `preset` and `vpreset` ports and was drawn.

The start-up bench read the floor, kick and reference currents by the schematic's instance names.
Magic renames every device (X0, X1 and so on), so under signoff it found none of them. It now finds
them by their nets (drain, gate and source, either way round), which the layout labels. The floor
device is drawn as several fingers, so the bench sums them, and it takes each finger's current as
its size, since the kit's models give id with the channel's own sign whichever terminal is listed
first. A signed sum first cancelled to zero.

The same bench takes its final currents from an operating point after the ramp. ngspice evaluates
a PWL source at time zero for an operating point, so the supply was 0 V there and every current
read zero. The source is now set flat at vdd before that operating point.

The settle bench's pump-current deck still gave the pump its old ports, so every settle run failed
with too few ports on the subcircuit. The deck now drives vpreset, and a test checks each of its
pump instances against the pump's port list.
