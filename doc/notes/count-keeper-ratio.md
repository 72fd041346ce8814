# Count flops stuck behind their keepers

The first version of the 66-device counter used minimum pass gates (0.42 um) in its flops and
keepers of 0.42/0.6 um. In benches/count.sp at tt and 200 MHz, fb never rose after reset. The fb
master node stopped at 0.45 V and the advance slave node at 0.64 V, so neither latch ever flipped.
The keepers are plain inverters that stay on while the latch is written, and a 0.6 um keeper was
as strong as a minimum pmos pass gate, more so with the enable gate of the ring flops in series.
We widened every pass gate and enable gate to 0.84 um and made the keepers 1 um long, which ran at
tt, ss and ff. The ss crossing at -20 C still failed (see count-cold-write.md).
