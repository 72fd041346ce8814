# dutycmp: slow latch glitched cmp

Enlarging the cross-coupled pair of the StrongARM to 4/1 um (nfet) and 6/1 um (pfet) for matching made
it regenerate in about 5 ns at ss. Both latch nodes sank to 0.8 V before one recovered, both hold-latch
inputs crossed their threshold, and cmp pulsed high for 2 ns before settling low. benches/dutycmp.sp at
ss with dout=0.499 showed it as a decision time after the last clk edge.
We use 4/0.5 um devices instead, which regenerate in about 1 ns with half the mismatch of the original
2/0.5 um ones. The buffers that feed the hold latch now have a low threshold (nfet 1 um, pfet 0.42 um),
so the common dip of the latch nodes, down to about 1 V at ss, never reaches them.
