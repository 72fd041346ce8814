# pfd: compact detector overlap too long, then spread over the corners

The first compact version fed the reset gate into a 10 um res_high_po resistor and a 4 um by 4 um MIM capacitor before the reset inverter. benches/pfd.sp at tt gave 690 ps of overlap instead of 300 ps. A probe of the reset loop showed 340 ps in the resistor and capacitor and another 140 ps in the inverter that follows, because the slow ramp crosses its threshold late, while the gates of the loop alone took about 200 ps. The resistor is now 2.7 um long into a 1.5 um by 1.5 um capacitor, which gives 286 ps at tt.

With the loop made mostly of gate delay the overlap follows the process, at 385 ps at ss and about 215 ps at ff. The resistor and the MIM capacitor move the same way as the gates at those corners (the resistor is 19 % high at ss including its positive temperature coefficient), so a larger share of resistor and capacitor delay does not narrow the spread. Keeping the overlap within 250 to 350 ps at every corner needs a timing element that tracks against the process, such as the bias-current ramp of the full detector, which does not fit in 60 transistors.
