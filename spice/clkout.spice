* alsring output buffer with one-edge duty trim
.subckt clkout in duty4 duty3 duty2 duty1 duty0 clk_out vdda vssa
* Each edge of clk_out is timed by a PMOS ramp into MOS loads. The fall ramp carries the
* trim array and the rise ramp a copy of it wired to code 16, so the two edges track.

* input inverters
XMIp inb in vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ delay matches the fall path's restoring inverter
XMIn inb in vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delay matches the fall path's restoring inverter
XMAp arm in vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ must beat the fastest ramp, code 0
XMAn arm in vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ must beat the fastest ramp, code 0

* rise ramp, loaded like code 16
XMRRp ramp_rise inb vdda vdda sky130_fd_pr__pfet_01v8 w=3.83 l=0.15 ad=1.111 as=1.111 pd=8.24 ps=8.24 $ ramp slope sets the 8 ps step
XMRRn ramp_rise inb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears ramp and loads in half a period
XMSRp pull_up ramp_rise vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold inside the loads' linear range
XMSRn pull_up ramp_rise vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold inside the loads' linear range
XMWR4 ramp_rise vdda load_rise4 vssa sky130_fd_pr__nfet_01v8 w=5.9 l=0.75 ad=1.711 as=1.711 pd=12.38 ps=12.38 $ copy of trim switch 4
XMCR4 vdda load_rise4 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=25.02 l=0.4 ad=7.256 as=7.256 pd=50.62 ps=50.62 $ copy of trim load 4
XMWR3 ramp_rise vssa load_rise3 vssa sky130_fd_pr__nfet_01v8 w=2.99 l=0.75 ad=0.8671 as=0.8671 pd=6.56 ps=6.56 $ copy of trim switch 3
XMCR3 vdda load_rise3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.19 l=0.4 ad=3.535 as=3.535 pd=24.96 ps=24.96 $ copy of trim load 3
XMWR2 ramp_rise vssa load_rise2 vssa sky130_fd_pr__nfet_01v8 w=1.61 l=0.75 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 $ copy of trim switch 2
XMCR2 vdda load_rise2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6.16 l=0.4 ad=1.786 as=1.786 pd=12.9 ps=12.9 $ copy of trim load 2
XMWR1 ramp_rise vssa load_rise1 vssa sky130_fd_pr__nfet_01v8 w=0.87 l=0.75 ad=0.2523 as=0.2523 pd=2.32 ps=2.32 $ copy of trim switch 1
XMCR1 vdda load_rise1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.97 l=0.4 ad=0.8613 as=0.8613 pd=6.52 ps=6.52 $ copy of trim load 1
XMWR0 ramp_rise vssa load_rise0 vssa sky130_fd_pr__nfet_01v8 w=0.47 l=0.75 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ copy of trim switch 0
XMCR0 vdda load_rise0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.23 l=0.4 ad=0.3567 as=0.3567 pd=3.04 ps=3.04 $ copy of trim load 0

* fall ramp and trim array
* The loads are lvt PMOS in inversion, flat to about 1 V. Their widths are not binary
* because they absorb the 1 fF wiring of each load node, and the switches keep one RC
* lag for every bit, so the steps stay even over the codes.
* The switches are 0.75 um long on purpose. Their lag grows at ss and shrinks at ff, which
* hides part of each load from the slower ramp at ss and holds the step within 7.5 to 9 ps.
* Bit 4 is 5% above its share because the low bits weigh more at ff.
* Bits 0, 1 and 2 carry 12%, 8% and 3% more than that. The low codes run on a light ramp, from
* which the switch lag hides more of each load, and without the extra the carries into codes 8
* and 16 came out at 1.4 and 1.6 steps.
XMRFp ramp_fall in vdda vdda sky130_fd_pr__pfet_01v8 w=3.83 l=0.15 ad=1.111 as=1.111 pd=8.24 ps=8.24 $ ramp slope sets the 8 ps step
XMRFn ramp_fall in vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears ramp and loads in half a period
XMSFp fall_b ramp_fall vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold inside the loads' linear range
XMSFn fall_b ramp_fall vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold inside the loads' linear range
XMBp pull_down fall_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ restores polarity, matched to the input inverter
XMBn pull_down fall_b vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores polarity, matched to the input inverter
XMWF4 ramp_fall duty4 load_fall4 vssa sky130_fd_pr__nfet_01v8 w=5.9 l=0.75 ad=1.711 as=1.711 pd=12.38 ps=12.38 $ same RC lag as the other bits
XMCF4 vdda load_fall4 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=25.02 l=0.4 ad=7.256 as=7.256 pd=50.62 ps=50.62 $ 16 steps including its node wiring
XMWF3 ramp_fall duty3 load_fall3 vssa sky130_fd_pr__nfet_01v8 w=2.99 l=0.75 ad=0.8671 as=0.8671 pd=6.56 ps=6.56 $ same RC lag as the other bits
XMCF3 vdda load_fall3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.19 l=0.4 ad=3.535 as=3.535 pd=24.96 ps=24.96 $ 8 steps including its node wiring
XMWF2 ramp_fall duty2 load_fall2 vssa sky130_fd_pr__nfet_01v8 w=1.61 l=0.75 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 $ same RC lag as the other bits, scaled with its load
XMCF2 vdda load_fall2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6.16 l=0.4 ad=1.786 as=1.786 pd=12.9 ps=12.9 $ 4 steps including its node wiring, 3% over
XMWF1 ramp_fall duty1 load_fall1 vssa sky130_fd_pr__nfet_01v8 w=0.87 l=0.75 ad=0.2523 as=0.2523 pd=2.32 ps=2.32 $ same RC lag as the other bits, scaled with its load
XMCF1 vdda load_fall1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.97 l=0.4 ad=0.8613 as=0.8613 pd=6.52 ps=6.52 $ 2 steps including its node wiring, 8% over
XMWF0 ramp_fall duty0 load_fall0 vssa sky130_fd_pr__nfet_01v8 w=0.47 l=0.75 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ same RC lag as the other bits, scaled with its load
XMCF0 vdda load_fall0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.23 l=0.4 ad=0.3567 as=0.3567 pd=3.04 ps=3.04 $ 1 step including its node wiring, 12% over

* split-gate stage
* Each side is armed by the input phase, so a slow ramp reset never fights the other side.
* mid floats for the ramp time after each input edge.
XMYpa mid_up arm vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair, twice the single width
XMYp mid pull_up mid_up vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair, twice the single width
XMYna mid_down arm vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, twice the single width
XMYn mid pull_down mid_down vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, twice the single width

* output buffer
XMDp pre mid vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout of three into the driver
XMDn pre mid vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout of three into the driver
XMOp clk_out pre vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 55 ps edges into 120 fF
XMOn clk_out pre vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 55 ps edges into 120 fF

* wiring
Cwinb inb vssa 1f
Cwarm arm vssa 2f
Cwramp_rise ramp_rise vssa 2f
Cwpull_up pull_up vssa 1f
Cwramp_fall ramp_fall vssa 2f
Cwfall_b fall_b vssa 1f
Cwpull_down pull_down vssa 1f
Cwmid mid vssa 1f
Cwmid_up mid_up vssa 1f
Cwmid_down mid_down vssa 1f
Cwpre pre vssa 1f
Cwclk_out clk_out vssa 3f
Cwload_rise4 load_rise4 vssa 1f
Cwload_rise3 load_rise3 vssa 1f
Cwload_rise2 load_rise2 vssa 1f
Cwload_rise1 load_rise1 vssa 1f
Cwload_rise0 load_rise0 vssa 1f
Cwload_fall4 load_fall4 vssa 1f
Cwload_fall3 load_fall3 vssa 1f
Cwload_fall2 load_fall2 vssa 1f
Cwload_fall1 load_fall1 vssa 1f
Cwload_fall0 load_fall0 vssa 1f
.ends clkout
