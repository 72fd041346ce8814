* alsring drawn ring at the top of its fastest band
.include spice/vco.spice
.include spice/d2s.spice
.options method=trap

* supplies, the converters on their own
Vdd vdda 0 {vdd}
Vconv vconv 0 {vdd}

* top of the control window through a small source resistance, band 0
Vtune tunesource 0 1.20
Rtune tunesource vtune 300
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0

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

* one stage starts unbalanced so the ring leaves its symmetric point
.ic v(outp0)={vdd} v(outn0)=1.0

* 30 ns for the bias and the amplitude to settle, then ten periods, at least 50 steps each up to 1.6 GHz
.control
set num_threads=1
tran 5p 60n 0 12p
let tapdiff = v(outp3) - v(outn3)
meas tran tfirst when tapdiff=0 rise=2 td=30n
meas tran tlast when tapdiff=0 rise=12 td=30n
meas tran tapmax max v(outp3) from=30n to=60n
meas tran tapmin min v(outp3) from=30n to=60n
let fmax_mhz = 10 / (tlast - tfirst) / 1e6
let swing_v = tapmax - tapmin
echo "fmax_mhz = $&fmax_mhz"
echo "swing_v = $&swing_v"
.endc
.end
