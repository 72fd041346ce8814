* alsring loop filter
.subckt filter vctrl vc1 vtune vdda vssa
* zero at fc/6, 35 kohm with R2's squares matching the pump reference resistor
XR2 vctrl vc1 vssa sky130_fd_pr__res_high_po w=1 l=106
* C1, 30 pF as sixteen 1.87 pF units
XC1a vc1 vssa sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
XC1b vc1 vssa sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
XC1c vc1 vssa sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
XC1d vc1 vssa sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
XC1e vc1 vssa sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
XC1f vc1 vssa sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
XC1g vc1 vssa sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
XC1h vc1 vssa sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
XC1i vc1 vssa sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
XC1j vc1 vssa sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
XC1k vc1 vssa sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
XC1l vc1 vssa sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
XC1m vc1 vssa sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
XC1n vc1 vssa sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
XC1o vc1 vssa sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
XC1p vc1 vssa sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
* C2 with the pump's output and, below the third pole, all of C3 and the ring's tuning input
* in parallel sets the loop's upper pole, so C2 is kept small
XC2 vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* third pole
* The ring's tuning input adds 0.7 pF to C3 mid-window and up to 1.5 pF at the top of the window at
* ss and -20 C, so the MIM part is small and R3 short, for 20 MHz or more with the ring counted
XR3 vctrl vtune vssa sky130_fd_pr__res_high_po w=1 l=10.8
XC3 vtune vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* wiring
Cwctrl vctrl vssa 10f
Cwc1 vc1 vssa 20f
Cwtune vtune vssa 10f
.ends filter
