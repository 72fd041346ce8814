* alsring ring-tap to CMOS converter
.subckt d2s inp inn out vdda vssa

* input pair with resistor loads
* The loads are twice the tail resistor, so the drain swing tracks vdda and the
* off device stays off. The drains fall no lower than about 0.7 V, and only to 0.9 V
* from the slowest bands' taps at ss and -20 C.
XNinp drainp inp tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 fF on each ring tap
XNinn drainn inn tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 fF on each ring tap
XRtail tail vssa vssa sky130_fd_pr__res_high_po w=0.35 l=10 $ 11 kohm, about 55 uA
XRloadp vdda drainp vssa sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm, drain swings down to 0.7 V
XRloadn vdda drainn vssa sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm, drain swings down to 0.7 V

* drain comparators
* Each half compares the two drains through a mirror, so it trips where they cross
* whatever their levels. Both sense devices always conduct, so a mirror never starts
* from off. halfp is high while drainp is the lower drain, halfn while drainn is.
XNsensep_ref mirrorp drainn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits the current from a drain at vdda
XPmirrorp mirrorp mirrorp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, keeps the sense device out of triode
XPcomparep halfp mirrorp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the diode
XNsensep halfp drainp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the other sense device
XNsensen_ref mirrorn drainp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror image of the other half
XPmirrorn mirrorn mirrorn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror image of the other half
XPcomparen halfn mirrorn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror image of the other half
XNsensen halfn drainn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror image of the other half

* restoring inverters
XPrestorep invp halfp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the comparator
XNrestorep invp halfp vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the comparator
XPrestoren invn halfn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the comparator
XNrestoren invn halfn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the comparator

* edge alignment latch
* Each comparator rises through its mirror and falls directly, at different speeds. The latch
* makes invp and invn switch together on the faster of the two, so both output edges follow
* the same kind of comparator edge.
XPlatchp invn invp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker than the restoring inverters
XNlatchp invn invp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker than the restoring inverters
XPlatchn invp invn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker than the restoring inverters
XNlatchn invp invn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker than the restoring inverters

* output driver and its dummy
XPdrive out invp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 90 ps edges into 25 fF
XNdrive out invp vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ slower fall, centres clk_out at code 16 on the ring's taps
XPdummy spare invn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loads invn like the driver loads invp
XNdummy spare invn vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ loads invn like the driver loads invp

* wiring
Cwtail tail vssa 1f
Cwdrainp drainp vssa 1f
Cwdrainn drainn vssa 1f
Cwmirrorp mirrorp vssa 1f
Cwmirrorn mirrorn vssa 1f
Cwhalfp halfp vssa 1f
Cwhalfn halfn vssa 1f
Cwinvp invp vssa 1f
Cwinvn invn vssa 1f
Cwspare spare vssa 1f
Cwout out vssa 2f
.ends d2s
