# vco: standard-threshold PMOS loads gave a 1.4 V swing

The first ring used sky130_fd_pr__pfet_01v8 loads (8 um diode, 5 um cross device, both 0.3 um long).
In benches/vco.sp at tt, band 0 and vtune 0.825 V, it ran at 398 MHz with a 1.44 V swing. The low
level sat at 0.36 V.

At 0.3 um this PMOS has a threshold near 1 V. A 10 um device carries only 12 uA at a source-gate
voltage of 1.0 V, so the diode needed about 1.4 V to carry the tail current. The large swing then
took most of each stage delay to slew.

We moved the loads to sky130_fd_pr__pfet_01v8_lvt at its minimum length of 0.35 um, which carries
0.39 mA per 10 um at 0.8 V. With the same tail, the swing fell to 0.97 V and band 0 rose to
1.04 GHz.
