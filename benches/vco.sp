* alsring ring oscillator bench
.include spice/vco.spice
.include spice/d2s.spice
.param vt=0.825 b3=0 b2=0 b1=0 b0=0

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

Xvco vtune band3 band2 band1 band0 outp3 outp2 outp1 outp0 outn3 outn2 outn1 outn0 vdda 0 vco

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

* one stage starts unbalanced so the ring leaves its symmetric point
.ic v(outp0)={vdd} v(outn0)=1.0

* 30 ns for the bias and the amplitude to settle, then ten periods, which fit in 110 ns down to 150 MHz
.control
tran 5p 110n 0 25p
let tapdiff = v(outp3) - v(outn3)
meas tran tfirst when tapdiff=0 rise=2 td=30n
meas tran tlast when tapdiff=0 rise=12 td=30n
meas tran tapmax max v(outp3) from=30n to=110n
meas tran tapmin min v(outp3) from=30n to=110n
meas tran supply avg i(vdd) from=$&tfirst to=$&tlast
meas tran replicalevel avg v(xvco.replica) from=30n to=110n
let freq_mhz = 10 / (tlast - tfirst) / 1e6
let swing_v = tapmax - tapmin
let power_mw = -1e3 * supply * v(vdda)[0]
let replica_swing_v = v(vdda)[0] - replicalevel
echo "freq_mhz = $&freq_mhz"
echo "swing_v = $&swing_v"
echo "power_mw = $&power_mw"
echo "replica_swing_v = $&replica_swing_v"
.endc
.end
