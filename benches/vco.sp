* alsring ring oscillator bench
.include spice/vco.spice
.include spice/d2s.spice
* fastest band at the top of the window, where the ring is fastest and the tails have least room
.param vt=1.2 b3=0 b2=0 b1=0 b0=0

* supplies, the converters on their own so that power_mw is the oscillator's
Vdd vdda 0 {vdd}
Vconv vconv 0 {vdd}

* control through a small source resistance, band bits as static logic levels
Vtune tunesource 0 {vt}
Rtune tunesource vtune 300
Vband3 bandsource3 0 {b3*vdd}
Vband2 bandsource2 0 {b2*vdd}
Vband1 bandsource1 0 {b1*vdd}
Vband0 bandsource0 0 {b0*vdd}
Rband3 bandsource3 band3 50
Rband2 bandsource2 band2 50
Rband1 bandsource1 band1 50
Rband0 bandsource0 band0 50

Xvco vtune band3 band2 band1 band0 0 outp3 outp2 outp1 outp0 outn3 outn2 outn1 outn0 vpreset vdda 0 vco

* converters on taps 3 and 1, as at the top level
Xclock outp3 outn3 clock vconv 0 d2s
Xdivider outp1 outn1 divider vconv 0 d2s
Cclock clock 0 10f
Cdivider divider 0 10f

* stand-ins for the dummy converters on taps 0 and 2, their 2/0.15 um input NMOS
Xdummy0p 0 outp0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdummy0n 0 outn0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdummy2p 0 outp2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdummy2n 0 outn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The drawn tails are split into fingers with the extractor's names, so a small copy of each tail,
* its gate on tailbias and its drain made to follow that tail's node, reports the Vdsat it runs at.
Eprobe0 probe0 0 xvco.tail0 0 1
Xprobe0 probe0 xvco.tailbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Eprobe1 probe1 0 xvco.tail1 0 1
Xprobe1 probe1 xvco.tailbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Eprobe2 probe2 0 xvco.tail2 0 1
Xprobe2 probe2 xvco.tailbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Eprobe3 probe3 0 xvco.tail3 0 1
Xprobe3 probe3 xvco.tailbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* one stage starts unbalanced so the ring leaves its symmetric point
.ic v(outp0)={vdd} v(outn0)=1.0

* 30 ns for the bias and the amplitude to settle, then ten periods, which fit in 110 ns down to 150 MHz
.control
save all @m.xprobe0.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xprobe2.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe3.msky130_fd_pr__nfet_01v8[vdsat]
tran 5p 110n 0 25p
let tapdiff = v(outp3) - v(outn3)
meas tran tfirst when tapdiff=0 rise=2 td=30n
meas tran tlast when tapdiff=0 rise=12 td=30n
meas tran tapmax max v(outp3) from=30n to=110n
meas tran tapmin min v(outp3) from=30n to=110n
meas tran supply avg i(vdd) from=$&tfirst to=$&tlast
meas tran replicalevel avg v(xvco.replica) from=30n to=110n

* least tail voltage, and its least distance above the tail's own Vdsat, over the same 80 ns
let room0 = v(xvco.tail0) - @m.xprobe0.msky130_fd_pr__nfet_01v8[vdsat]
let room1 = v(xvco.tail1) - @m.xprobe1.msky130_fd_pr__nfet_01v8[vdsat]
let room2 = v(xvco.tail2) - @m.xprobe2.msky130_fd_pr__nfet_01v8[vdsat]
let room3 = v(xvco.tail3) - @m.xprobe3.msky130_fd_pr__nfet_01v8[vdsat]
meas tran low0 min v(xvco.tail0) from=30n to=110n
meas tran low1 min v(xvco.tail1) from=30n to=110n
meas tran low2 min v(xvco.tail2) from=30n to=110n
meas tran low3 min v(xvco.tail3) from=30n to=110n
meas tran margin0 min room0 from=30n to=110n
meas tran margin1 min room1 from=30n to=110n
meas tran margin2 min room2 from=30n to=110n
meas tran margin3 min room3 from=30n to=110n
compose lows values $&low0 $&low1 $&low2 $&low3
compose margins values $&margin0 $&margin1 $&margin2 $&margin3

let freq_mhz = 10 / (tlast - tfirst) / 1e6
let swing_v = tapmax - tapmin
let power_mw = -1e3 * supply * v(vdda)[0]
let replica_swing_v = v(vdda)[0] - replicalevel
let tail_min_v = vecmin(lows)
let tail_margin_v = vecmin(margins)
echo "freq_mhz = $&freq_mhz"
echo "swing_v = $&swing_v"
echo "power_mw = $&power_mw"
echo "replica_swing_v = $&replica_swing_v"
echo "tail_min_v = $&tail_min_v"
echo "tail_margin_v = $&tail_margin_v"
.endc
.end
