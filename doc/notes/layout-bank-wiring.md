# layout: band bank wiring slowed the extracted ring

The first drawing put each tap's switches, holders, vssa and vdda rails and band lines under the
bottom plates of its MIM units, and ran the tap on a met3 spine beside the bank with a met2 line into
every row. With band 0 at the top of the window (`signoff sim signoff/ring.toml ring`, on the
oscillator netlist from before the bias was reworked) the extracted ring ran at 783 MHz at tt and
606 MHz at ss, against 1282 and 972 MHz for the bare schematic. Magic found 36 to 40 fF of wiring on
each tap.

With every band bit off, each plate hangs on its tap through the unit itself, so all the plate's
capacitance to ground appears on the tap, scaled by the unit's share of the pair. Deleting groups of
capacitors from the ss netlist showed where the time went: the plates' own capacitance cost about
100 MHz, the tap's capacitance to the supplies 80 MHz and the couplings between taps 60 MHz.

We moved the switch and holder beside each capacitor, so that rails and band lines run between the
rows and nothing but substrate lies under a bottom plate. The tap now climbs on met4 over the plates'
margins, which screen it, and meets each top plate at a few contacts. Magic takes met4 over a top plate
for met4 over bare substrate, so a full met4 cover on each unit would have counted as load. Drains on
tap nets and switch drains carry met1 only where their straps land, which removes most of the sidewall
to the neighbouring source strips. The columns also narrowed from 14.6 to 11.2 um, which shortens the
tracks between stages.

| drawing (earlier netlist, band 0, vtune 1.20 V) | tap wiring (fF) | tt (MHz) | ss (MHz) | ff (MHz) |
|---|---|---|---|---|
| devices and rails under the plates, met3 spine | 36 to 40 | 782.7 | 606.4 | |
| devices beside the plates, met4 tap | 30 to 32 | 829.6 | 642.3 | 1071.9 |
| narrower columns, tap contacts trimmed | 19 to 20 | 881.6 | 681.8 | 1140.6 |

The tap wiring column counts every capacitor on the tap in Magic's netlist, including about 5 fF to
its own plates, which is in parallel with the units and costs almost nothing.
