* alsring ring oscillator bias step bench
.include spice/vco.spice
.include spice/d2s.spice
.param vt=0.775 step=0.1 b3=0 b2=0 b1=1 b0=0

Vdd vdda 0 {vdd}
Vconv vconv 0 {vdd}

* tuning step at 40 ns through a small source resistance
Vtune tunesource 0 pulse({vt} {vt+step} 40n 100p 100p 1 2)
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

* tap loads as in the oscillator bench
Xclock outp3 outn3 clock vconv 0 d2s
Xdivider outp1 outn1 divider vconv 0 d2s
Cclock clock 0 10f
Cdivider divider 0 10f
Xdummy0p 0 outp0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdummy0n 0 outn0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdummy2p 0 outp2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdummy2n 0 outn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ic v(outp0)={vdd} v(outn0)=1.0

.control
* tail gate 10% to 90% after the step, read as a single pole for bias_bw_mhz
tran 5p 80n 0 25p
let bias = v(xvco.tailbias)
meas tran before avg bias from=30n to=40n
meas tran after avg bias from=70n to=80n
let low = before + 0.1 * (after - before)
let high = before + 0.9 * (after - before)
meas tran tlow when bias=$&low td=40n
meas tran thigh when bias=$&high td=40n
let bias_rise_ns = (thigh - tlow) * 1e9
let bias_settle_ns = (thigh - 40n) * 1e9
let bias_bw_mhz = 350 / bias_rise_ns
echo "bias_rise_ns = $&bias_rise_ns"
echo "bias_settle_ns = $&bias_settle_ns"
echo "bias_bw_mhz = $&bias_bw_mhz"
.endc
.end
