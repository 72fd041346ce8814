# d2s: minimum-width NMOS dominated the mismatch

With the switched pull-ups in place, twenty mismatch seeds in benches/d2s.sp at tt and 800 MHz still
spread the duty error by 14 ps to 18 ps (one sigma). A sweep of 10 mV offsets on each gate, weighted
by each device's threshold spread, put the largest terms on the restoring inverters and the latch.

Their 0.42/0.15 um NMOS have a threshold spread of 57 mV in the kit's mismatch model (pairs of
diode-connected devices at 10 uA over 80 seeds), against 12 mV for 1/0.25 um and 10 mV for 2/0.15 um.
We moved those NMOS to 1/0.25 um and re-centred the duty with the restoring inverters' PMOS. The
spread fell to 9 ps at tt, 13 ps at ss and 7 ps at ff over 30 seeds.
