# dutycmp: hold latch loading gave the comparator hysteresis

With the NAND hold latch driven straight from the StrongARM outputs, benches/dutycmp.sp at tt with
dout=0.5 decided 0 with the averages 2.7 mV apart in favour of 1, and kept whatever the latch held before.
The gate load a NAND input puts on its latch node depends on the state of that NAND, so the two latch
nodes saw different capacitance after each decision, and the side that had lost kept losing.
We now buffer each latch node with a small inverter and set a NOR latch from the buffers. Both inverters
sit in the same state during reset whatever cmp holds, so the latch nodes are loaded equally and the same
case decides 1 at +1.3 mV and 0 at -2.1 mV.
