# pump: fingered devices picked the wrong model bin

The first reduced netlist merged the binary DAC branches into single devices with narrow fingers
(pfet_01v8 w=4 l=3 nf=4, that is four 1 um fingers). benches/pump.sp at tt stopped before the first
analysis with "Fatal: Vsat at current temperature = -114884 is not positive" for that device. A
separate check at tt showed that an nfet_01v8 of w=8 l=2 nf=8 carries 7.10 uA per finger where a
single w=1 l=2 device carries 6.22 uA, so even the fingered devices that ran were 14 % off.

ngspice picks the model bin by the total width, while BSIM4 evaluates that bin's width terms at the
width of one finger. When the finger lies outside that bin, the parameters are extrapolated, and far
enough out they turn negative. The widest bin of both devices starts at 7 um, so we now use nf only
with fingers of at least 7 um, where the finger and the total fall in the same bin. Every fingered
device of spice/pump.spice then matches its single-finger unit to within 0.01 %, and narrower devices
are drawn as one finger.
