# Count flops not written at ss and -20 C

With 0.84 um pass gates and 0.42/1 um keepers, benches/count.sp passed at tt, ss and ff but failed
at the ss crossing (1.71 V, -20 C) at every code and frequency. In reset, fb sat at 1.7 V
because the 0.42 um reset pmos could not pull the fb slave node above 0.68 V against the keeper
nmos. After release, the fb master rose only to 0.63 V through the enable and master pass gates
in series. Cold ss makes the pmos halves of the pass gates weak and raises the nmos thresholds,
while the keeper nmos still sees the full supply on its gate. We made the pass gates 1.26 um, the
keeper nmos 2 um long (the keeper pmos stays 1 um long, since writing a zero is easy), the reset
pmos 0.84 um and the driver of flop lead 2/1 um. The ss crossing then passed at every code and frequency.
