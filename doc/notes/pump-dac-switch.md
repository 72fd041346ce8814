# pump: current DAC switches starved at the slow cold crossing

The DAC steers binary-weighted PMOS branches into the NMOS diode that sets the down bias, through
one NMOS switch per bit with its gate on the icp input. With standard-threshold switches and the
diode at 3 um length, benches/pump.sp at ss, -20 C gave 1.37 uA per unit at code 0 but only
1.24 uA at code 12 and 1.18 uA at code 15. With the diode at 6 um the code 12 current fell to
13.2 uA against 17 uA expected.

The switch source sits on the diode node, 0.8 to 0.95 V at that corner, so with 1.71 V on the gate
and the body effect the switch is barely on and drops most of the branch's headroom. We made the
switches low-threshold devices and kept the diode at 3 um, which puts it near 0.69 V. Code 12 now
gives 17.2 uA at that corner and the unit current at codes 0, 12 and 15 agrees within 2.5 % there.
