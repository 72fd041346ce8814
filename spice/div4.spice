* alsring divide-by-4, two TSPC toggle stages
.subckt div4 clk q resetb vdda vssa

* stage 1 input latch
Xpd1 px1 z1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair with the clock gate
Xpc1 x1 clk px1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, keeps clock load small
Xnd1 x1 z1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, half of the series pair

* stage 1 precharged evaluate
Xpp1 y1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges y within half a period
Xnx1 y1 x1 ny1 vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide so y falls early, sets duty
Xnc1 ny1 clk vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide so y falls early, sets duty

* stage 1 output latch with reset
Xpz1 z1 y1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide to match the three-series pull-down
Xnzc1 z1 clk nz1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, unit width
Xnzy1 nz1 y1 nr1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, unit width
Xnzr1 nr1 resetb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, unit width
Xpr1 z1 resetb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds z high in reset, minimum

* stage 1 buffer
Xpb1 half z1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the second stage clock
Xnb1 half z1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the second stage clock

* stage 2 input latch
Xpd2 px2 z2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair with the clock gate
Xpc2 x2 half px2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, keeps clock load small
Xnd2 x2 z2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, half of the series pair

* stage 2 precharged evaluate
Xpp2 y2 half vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges y within half a period
Xnx2 y2 x2 ny2 vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide so y falls early, sets duty
Xnc2 ny2 half vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide so y falls early, sets duty

* stage 2 output latch with reset
Xpz2 z2 y2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide to match the three-series pull-down
Xnzc2 z2 half nz2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, unit width
Xnzy2 nz2 y2 nr2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, unit width
Xnzr2 nr2 resetb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, unit width
Xpr2 z2 resetb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds z high in reset, minimum

* stage 2 buffer
Xpb2 q z2 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the counter clock, ratio sets duty
Xnb2 q z2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the counter clock, ratio sets duty

* wiring
Cwpx1 px1 vssa 1f
Cwx1 x1 vssa 1f
Cwny1 ny1 vssa 1f
Cwy1 y1 vssa 1f
Cwnz1 nz1 vssa 1f
Cwnr1 nr1 vssa 1f
Cwz1 z1 vssa 1f
Cwhalf half vssa 2f
Cwpx2 px2 vssa 1f
Cwx2 x2 vssa 1f
Cwny2 ny2 vssa 1f
Cwy2 y2 vssa 1f
Cwnz2 nz2 vssa 1f
Cwnr2 nr2 vssa 1f
Cwz2 z2 vssa 1f
Cwq q vssa 3f

.ends div4
