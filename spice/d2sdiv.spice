* alsring ring-tap to CMOS converter for the divider
.subckt d2sdiv inp inn out vdda vssa

* input pair with resistor loads
* The pair, tail and loads are those of d2s, so every ring tap carries the same load.
XNinp drainp inp tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in d2s, about 3 fF on the tap
XNinn drainn inn tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in d2s, about 3 fF on the tap
XRtail tail vssa vssa sky130_fd_pr__res_high_po w=0.35 l=10 $ as in d2s, 11 kohm
XRloadp vdda drainp vssa sky130_fd_pr__res_high_po w=0.35 l=20 $ as in d2s, 21 kohm
XRloadn vdda drainn vssa sky130_fd_pr__res_high_po w=0.35 l=20 $ as in d2s, 21 kohm

* drain comparator
* The drains are compared with each other through a mirror, so the output trips where they
* cross rather than at a fixed threshold. Their low level moves from 0.65 V at ff and 105 C to
* 1.2 V at ss and -20 C with low taps, which no single inverter threshold covers. Both sense
* devices always conduct, so the mirror never has to start from off.
XNsensen mirror drainn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits the current from a drain at vdda
XPmirror mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, keeps the sense device out of triode
XPcompare compare mirror vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the diode
XNsensep compare drainp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the other sense device

* drain loads
* d2s hangs the sense devices of two comparators on each drain, and this one only one. A dummy
* gate stands in for the other, so tap 1 loads the ring as tap 3 does.
XNloadp vssa drainp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as a d2s sense device, gate only
XNloadn vssa drainn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as a d2s sense device, gate only

* restoring inverter and output driver
XPrestore restore compare vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the comparator
XNrestore restore compare vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the comparator
XPdrive out restore vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the divider's clock gates
XNdrive out restore vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the divider's clock gates

* wiring
Cwtail tail vssa 1f
Cwdrainp drainp vssa 1f
Cwdrainn drainn vssa 1f
Cwmirror mirror vssa 1f
Cwcompare compare vssa 1f
Cwrestore restore vssa 1f
Cwout out vssa 2f
.ends d2sdiv
