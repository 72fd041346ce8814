# d2s: source-follower level shift left the second stage half on

Two versions shifted the ring taps down by a source follower on each input before a CMOS stage.
benches/d2s.sp at tt showed both failing. The followers brought the taps down to 0.40 V to 0.86 V.

Into a self-biased complementary amplifier (both input pairs sharing tails set by one of the
outputs), the bias node swung by 0.6 V with the signal, the output took 300 ps to respond, and the
duty error was -93 ps. Into a stage of two NMOS pull-downs with cross-coupled PMOS loads, the 0.40 V
low level held the off pull-down partly on, the latch nodes stalled mid-rail, and the block drew
180 uA from the supply.

The follower's output level is the tap level less one NMOS gate voltage, so it never sits low enough
to turn an NMOS fully off, and it moves with process. We dropped the followers and let the input
pair's drains, which swing from vdda down, drive PMOS gates instead.
