# pump: long output devices slowed the enable and loaded the steering nodes

Without cascodes, the output currents vary with vctrl through the output conductance, so we first
made the outputs long: nfet_01v8 at 12 um and pfet_01v8 at 6 um with doubled widths. The mismatch
over 0.45 to 1.2 V fell to 1.7 % at every corner, but benches/pump.sp at tt failed, because the
up current took 1.6 us to settle after pump_en and the enable measurement found no crossing in its
1.4 us window. About 13 pF of gate on the up bias was charged by the 5 uA feed current.

With the PMOS back at 3 um and the NMOS kept at 12 um, the enable settled in 0.7 us, but the locked
offset at 0.45 V at ss rose to +18 ps against +3 ps with 3 um devices. At that corner the down
output sits at 0.37 V, close to saturation, and its drain then carries part of the channel charge
(165 fF at 12 um against 33 fF at 3 um). The steering switches share that charge with vctrl on
every pulse. Both output families are now 3 um long, which costs some DC mismatch (at most 2.2 %)
and keeps the locked offset within 20 ps at every corner.
