* filter bench: R2, R3 and the three capacitors at the corner
.include spice/filter.spice

* resistors at DC, the other port grounded
vr2a r2a 0 1
vr2b r2b 0 0
xr2 r2a r2b r2t r2v 0 filter
vr2v r2v 0 {vdd}
vr3a r3a 0 1
vr3b r3b 0 0
xr3 r3a r3c r3b r3v 0 filter
vr3v r3v 0 {vdd}

* capacitors at 1 MHz, one port driven and the others grounded
vc1s c1s 0 dc 0 ac 1
xc1 c1g c1s c1t c1v 0 filter
vc1g c1g 0 0
vc1t c1t 0 0
vc1v c1v 0 {vdd}
vc2s c2s 0 dc 0 ac 1
xc2 c2s c2a c2b c2v 0 filter
vc2a c2a 0 0
vc2b c2b 0 0
vc2v c2v 0 {vdd}
vc3s c3s 0 dc 0 ac 1
xc3 c3g c3a c3s c3v 0 filter
vc3g c3g 0 0
vc3a c3a 0 0
vc3v c3v 0 {vdd}

.control
op
let r2 = 1 / abs(i(vr2b))
let r3 = 1 / abs(i(vr3b))
echo "r2_ohm = $&r2"
echo "r3_ohm = $&r3"
ac lin 1 1e6 1e6
* the driven port's current less the resistive part, over omega
let c1 = abs(imag(i(vc1s))) / (2 * pi * 1e6)
let c2 = abs(imag(i(vc2s))) / (2 * pi * 1e6)
let c3 = abs(imag(i(vc3s))) / (2 * pi * 1e6)
echo "c1_f = $&c1"
echo "c2_f = $&c2"
echo "c3_f = $&c3"
.endc
.end
