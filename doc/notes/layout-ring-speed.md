# layout: fastest band short of 800 MHz at ss after extraction

The row ring_top asks for 800 MHz from band 0 at vtune 1.20 V on the extracted ring, with the
converters on taps 3 and 1 and equal dummies on taps 0 and 2 (benches/ring.sp). With the frozen
oscillator netlist the drawn ring gives 944.5 MHz at tt and 1176.5 MHz at ff, but only 768.1 MHz at ss,
4% short. The bare schematic, without its wire estimates, runs at 953.2 MHz at ss.

Magic finds 19.9 to 23.9 fF of wiring on each tap, 4.6 fF of it to the tap's own plates, where it
costs almost nothing. To see where the rest goes we deleted groups of capacitors from the ss netlist
and ran the same deck.

| ss netlist | fmax_mhz |
|---|---|
| as extracted | 768.1 |
| plates' capacitors removed | 828.2 |
| taps' capacitors removed | 899.8 |
| every wiring capacitor removed | 1000.9 |

So the tap wiring costs about 15% and the band plates about 7%. The plates' share is mostly their own
area and edge over substrate, which band 0 sees through the units and which no arrangement removes.
What remains on the taps is the column-to-column tracks that carry each output to the next stage, the
spines through the stage, the drain and gate sidewalls inside the devices, and on outn the met4 link
past the tail, which is drawn as five fingers of 22.4 um.

We have taken the layout about as far as it goes without a new floorplan: the changes in the note on
band bank wiring took the ring from 606 to 682 MHz at ss on the earlier netlist. The fastest band needs
at least 4% more speed at ss in the schematic, and more for margin, from a lighter band-0 load or more
current.

Every figure comes from `signoff sim signoff/ring.toml ring --corner C`, and the deletions from the same
run folder's deck with capacitors taken out of the netlist.

The fix went into the schematic: the ring's current was doubled with narrower loads than a plain
scaling would give, and the drawn ring now makes 885.6 MHz at ss (the note on the fastest band's
reach).
