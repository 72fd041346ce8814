# pfd: true and complement of the compact detector cross off mid-rail

In the compact detector the complement output is an inverter driven by the true output, so it lags by one gate. With 2 um by 1 um drivers on both, benches/pfd.sp at tt put upb's mid-rail crossing 38 ps after up's and the crossings at 1.38 V and 0.42 V. Widening the complement inverter to 4 um by 2 um, and the true driver to 3 um by 1.5 um so that the extra gate load does not slow it, brought the lag to 27 ps at tt (38 ps at ss, 20 ps at ff) with crossings near 1.3 V and 0.43 V. Pulling them closer to mid-rail needs a pass-gate or second inverter stage on the true side, which the transistor budget does not allow.
