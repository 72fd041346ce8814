* alsring ring-tap to CMOS converter
.subckt d2s inp inn out vdda vssa

* input pair with resistor loads
* The loads are twice the tail resistor, so the drain swing tracks vdda and the
* off device stays off. The drains then fall no lower than about 0.7 V, which is
* why the pull-ups and pull-down gates use low-threshold PMOS.
XNinp drainp inp tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 fF on each ring tap
XNinn drainn inn tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 fF on each ring tap
XRtail tail vssa vssa sky130_fd_pr__res_high_po w=0.35 l=10 $ 11 kohm, about 55 uA
XRloadp vdda drainp vssa sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm, drain swings down to 0.7 V
XRloadn vdda drainn vssa sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm, drain swings down to 0.7 V

* pull-ups
XPupp halfp drainp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise from a 1.1 V drive
XPupn halfn drainn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise from a 1.1 V drive

* pull-down gates
* The gates trip high on the falling drain, about where the pull-up on the other side
* turns on, so both output edges follow the ring's slow tap edges alike.
XPgatep downp drainn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as strong as the pull-up it races
XNgatep downp drainn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, lifts the trip point
XPgaten downn drainp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as strong as the pull-up it races
XNgaten downn drainp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, lifts the trip point

* pull-downs
XNdownp halfp downp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overcomes the pull-up while it turns off
XNdownn halfn downn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overcomes the pull-up while it turns off

* restoring inverters
XPrestorep invp halfp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ centres the duty of both converters on the ring's taps
XNrestorep invp halfp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long enough for 12 mV threshold spread
XPrestoren invn halfn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ centres the duty of both converters on the ring's taps
XNrestoren invn halfn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long enough for 12 mV threshold spread

* edge alignment latch
XPlatchp invn invp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker than the restoring inverters
XNlatchp invn invp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weaker than the restoring inverters
XPlatchn invp invn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker than the restoring inverters
XNlatchn invp invn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weaker than the restoring inverters

* output driver and its dummy
XPdrive out invp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 90 ps edges into 25 fF
XNdrive out invp vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balances rise and fall delay
XPdummy spare invn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loads invn like the driver loads invp
XNdummy spare invn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ loads invn like the driver loads invp

* wiring
Cwtail tail vssa 1f
Cwdrainp drainp vssa 1f
Cwdrainn drainn vssa 1f
Cwhalfp halfp vssa 1f
Cwhalfn halfn vssa 1f
Cwdownp downp vssa 1f
Cwdownn downn vssa 1f
Cwinvp invp vssa 1f
Cwinvn invn vssa 1f
Cwspare spare vssa 1f
Cwout out vssa 2f
.ends d2s
