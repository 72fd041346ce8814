# clkout: binary load widths gave uneven steps

With the trim loads and switches scaled exactly by 2 for each bit, benches/clkout.sp at tt and
800 MHz gave a step of 3.2 ps from code 15 to 16 against 7.5 ps elsewhere. After the widths were
corrected from tt and ff, the same step was 8.7 ps at ss and 4.4 ps at ff.

Each load node carries its own 1 fF of wiring, which is a large part of bit 0 and a small part of
bit 4, so the low bits weighed more than their widths say. The corner spread came from the switch
lag: with binary switches the small bits had the longer RC lag, and the lag grows at ss and shrinks
at ff. We set the switch widths so that every bit has about the same lag, then adjusted the load
widths from the carry steps at ss, tt and ff. The smallest step is now above 4 ps at tt, ss and ff.
