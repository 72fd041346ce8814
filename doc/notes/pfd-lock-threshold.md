# pfd: lock detector threshold well under 2 ns

The first lock detector sampled up or dn on refclk delayed by 2 ns, as planned. benches/pfd.sp at ss with fb 1 ns late gave inphase 0. Up or dn stays high until the flops have cleared, which is the overlap plus the reset path, about 0.8 ns after the later edge at ss, so the effective threshold was near 1.2 ns. We now sample the window in which exactly one of the two flops is set. That window opens at the earlier edge and closes at the later one, so its width is the phase error and the threshold is the delay itself.

The second flop had the opposite problem at ss and -20 C. There fb 3 ns early still read as in phase, because the dn copy starts only after the dn flop's clock to tap delay, while its sample clock came straight from the refclk buffer. Two inverters now give the sample clock the same delay, and the dn ramp capacitor was trimmed from 1.2 um to 1.15 um wide.
