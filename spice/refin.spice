* alsring reference squarer
.subckt refin ref refclk vdda vssa
* first stage, small input load for the 50 ohm line
XMp1 mid ref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced threshold near mid-rail
XMn1 mid ref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos for equal drive
* driver for the pfd and the logic clock
XMp2 refclk mid vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 150 ps into 40 fF
XMn2 refclk mid vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the pmos drive

* wiring
Cwmid mid vssa 1f
Cwrefclk refclk vssa 10f
.ends refin
