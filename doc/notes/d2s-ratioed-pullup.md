# d2s: PMOS pull-ups could not beat cross-coupled NMOS pull-downs

After the resistor-loaded input pair, a version drove two PMOS pull-ups from the drains and held the
outputs with cross-coupled NMOS pull-downs. In benches/d2s.sp at tt the rising output stopped at
0.1 V to 0.5 V and out never switched, with regular and with low-threshold PMOS up to 2 um wide.

The drains only fall to about 0.7 V, because the pair must stay off on its low input, so the PMOS
sees 0.8 V to 1.1 V of gate drive while the NMOS it fights has its gate at vdda. Even a 0.42/1 um NMOS
carries 50 uA there, as much as a 1/0.35 um low-threshold PMOS. Capacitive kick from the rising drain
also lifted the held-high output to almost 2 V, which made its NMOS stronger still.

We gate each pull-down from a small inverter on the opposite drain instead of from the other output.
The pull-down is then off before the pull-up turns on, so nothing is ratioed and no static current
flows.
