# layout: the floor filter and preset source outgrew the bias row

The floor's own diode branch, its RC filter and bypass, the preset inverter and the preset source added
16 devices to the bias, among them four 124 um resistors and the filter's MIM, and the floor,
replica, copy and amplifier devices grew. The bias was drawn as one row of NMOS and resistors under
one row of PMOS with a channel between them. With every new device in that row the NMOS row ran to
370 um, and with the four 42 x 42 um MIM units that the netlist then had above it, the cell grew from
182.3 x 174.4 um to 423 x 174.4 um.

We now draw the bias as two blocks of the same kind, stacked beside the ring. The reference, load copy,
replica, amplifier and preset source are in the upper block, and the floor branch with the preset
inverter forms the lower one. The nets the two share are refgate, copy and preset, and these climb
between the blocks on met3 risers next to the tail bias spine. The MIM sits at the foot on a bottom
plate that reaches the vssa spine on a met4 strap, and its top plate meets the floorgate riser on a met4
bar. The ports preset and vpreset are labelled on their met2 tracks at the left end of the upper block,
as vtune is. The final netlist has one MIM unit and a 216/12 um floor device, which is drawn as six
pieces of two fingers and sets the width of the cell at 305.2 x 174.4 um (53246 um²).

The MIM is kept over bare substrate rather than over the bias devices. The kit's full KLayout rule deck
(rule capm.10) rejects a MIM whose area cuts across well, diffusion, poly, li or met1 edges, although
neither of the decks that signoff runs checks that rule.

The first drawing failed Magic's latch-up rules in 17 places (LU.2 and LU.3). They were in the middle of
the replica tail (then 316/4 um), the floor device and the 106/4 um preset mirror, which were 35 to 74 um
across with a tap strip on their left side only. Every bias device wider than 26 um is now drawn as
pieces in parallel with a tap strip beside each, and the PMOS row ends with a tap strip as well.

When the MIM grew to 48 x 48 um, the lower block moved up until its vssa rail met the supply spine at the
height of the tail bias line, and the via stack there shorted tailbias to vssa. DRC passed and LVS
caught it (tailbias merged into vssa). The blocks are now placed clear of the tail bias line as well as
of the ring's rails.

## Ring speed

The ring itself is drawn as before. In Magic's extraction the total capacitance on each of the eight
taps is within 0.1 fF of the drawing that came before the new bias (25.1 to 31.1 fF), and the bias
wiring costs the ring nothing. Deleting every capacitor that touches neither a tap, a plate nor a tail
node from the extracted netlist leaves fmax unchanged to 0.01 MHz.

| band 0, vtune 1.20 V, ss | bias before | new bias |
|---|---|---|
| schematic, fmax (MHz) | 1043.9 | 1047.1 |
| schematic, tailbias (mV) | 746.5 | 747.1 |
| extracted, fmax (MHz) | 878.8 | 877.0 |
| extracted, tailbias (mV) | 737.0 | 736.3 |

The schematic runs 0.3% faster than before, while the extracted ring is 0.2% slower, with tailbias
0.7 mV lower. The difference shows only with the extracted ring's devices and taps, and we have not
traced it further. ring_top keeps 9% of margin at ss.

The extracted fmax figures come from `signoff run signoff/ring.toml` (benches/ring.sp on the extracted
ring). The tailbias figures come from the same deck with a `meas` of the average of v(xvco.tailbias)
from 30 to 60 ns, run by `python3 -m alsring.spice DECK --corner ss` with SIGNOFF_NETLIST set to the
schematic (vco and d2s) or to signoff's extracted netlist. Run that way, the new extraction gives
875.7 MHz and the old one 878.8 MHz. On an earlier extraction the deck gave the same fmax within
0.1 MHz when it ran to 120 ns and measured from 90 ns, so the bias has settled by 30 ns.
