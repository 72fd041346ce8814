# vco: the preset voltage comes from the ring's bias reference

The pump's preset used to come from a resistor divider off vdda, which rose 0.48 V per volt of
vdda while the ring needs less vtune as vdda rises. The ring now makes vpreset itself. A PMOS
mirror copies about 2.2 reference currents into two halves of the tuning follower (lvt, 80/2 um)
over two halves of the slope resistor (1/6.5 um), in parallel. Each half then carries about the
current that half the follower (160/2 um over 2/6.5 um) carries at the window's middle, so at
vpreset the follower carries a fixed multiple of the reference current, and vpreset follows the follower's own threshold and
resistor over process and temperature. A foot switch on preset cuts the branch in lock, and vpreset
then rises to vdda, where the pump's open switch needs no park.

The first sizing fed one reference current into a single follower copy of half width over two
slope units in series. It gave 1.069 V at tt, because the follower carries only about 95 uA at
0.825 V and that branch ran at twice the follower's current density. Halving its current would have
left about 45 uA to charge C1 from 0 V. With two full copies and 2.2 reference currents the branch
runs at the follower's own density and has about 190 uA to charge C1.

| corner | 1.71 V | 1.80 V | 1.89 V |
|---|---|---|---|
| tt, 25 °C | 0.821 | 0.823 | 0.826 |
| ss, 105 °C | 0.781 | 0.783 | 0.785 |
| ff, −20 °C | 0.851 | 0.854 | 0.857 |

vpreset moves 26 mV per volt of vdda. At ss it is 0.839 V at −20 °C and at ff 0.809 V at 105 °C
(corner supply). The spread over corners is the follower's, which is what keeps the ring's current
at the preset, and so its frequency, the same at every supply.

Through the pump's switch, with the filter free and vc1 and vctrl starting from 0 V, the preset
settles within 10 mV in 0.48 us at tt, 0.64 us at ss and 0.36 us at ff, against 1 us.

The table is from operating points of the schematic ring (spice/vco.spice) with preset high, band 2
and vtune 0.825 V, before the follower and the copy were doubled with the replica (the note on the
bias filter, third remedy), which keeps the follower's current density and so vpreset. The drift
bench reads vpreset again at every supply and temperature it runs (runs/drift-CORNER.log), run through `python3 -m alsring.spice DECK --corner C --vdd V`. The settling
times are from a copy of the preset analysis of benches/pump.sp with the ring's vpreset in place of
the bench's 0.825 V source, also on the schematic. Nothing here was run on the extraction.
