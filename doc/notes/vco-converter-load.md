# vco: real converter inputs slowed band 0 at ss

When the stand-ins on taps 3 and 1 were replaced by the d2s converters and the band switches were
widened to 1 um a unit, band 0 at tt and vtune 0.825 V dropped from 1032 MHz to 947 MHz in
benches/vco.sp. At ss the top of band 0 (vtune 1.2 V) reached only 817 MHz, 2% above the 800 MHz
that the slow corner must cover.

The converter input adds Miller capacitance from its resistor-loaded drain, and the wider switches
add junction capacitance even when off. Both load every tap in every band.

We raised the tail current by a quarter (the tuning resistors and the triode device scaled down
together, so the gain shape stays) and set the switches to 0.75 um a unit. The top of band 0 at ss
came back to about 900 MHz, and the oscillator draws about 3 mW at 800 MHz.
