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
* C2 = C1/35 puts the pole at fc*6
XC2 vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
* third pole, 20 MHz or more at ss with the res and cap corners high
XR3 vctrl vtune vssa sky130_fd_pr__res_high_po w=1 l=27
XC3 vtune vssa sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

* wiring
Cwctrl vctrl vssa 10f
Cwc1 vc1 vssa 20f
Cwtune vtune vssa 10f
.ends filter
