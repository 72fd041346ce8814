* trim testbench: clk_out duty at every code of the trim in one transient
.include spice/clkout.spice
.include spice/dutycmp.spice
.param fin=800e6 din=0.5
.param per={1/fin} tedge=60p

* supplies
vblk vdda 0 {vdd}
vaux vaux 0 {vdd}

* clock source: pulse through two kit inverters, about 60 ps edges at in
vsrc src 0 pulse(0 {vdd} {per/4} {tedge} {tedge} {din*per-tedge} {per})
Xs1p s1 src vaux vaux sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs1n s1 src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2p in s1 vaux vaux sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xs2n in s1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cws1 s1 0 1f
Cwin in 0 3f

* trim code: stepped levels from kit inverters, as the logic's cells would drive them
* The stepped sources vb4 to vb0, the run and the measures are added by python3 -m alsring.trim.
Xc4p duty4 b4 vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc4n duty4 b4 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xc3p duty3 b3 vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc3n duty3 b3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xc2p duty2 b2 vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc2n duty2 b2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xc1p duty1 b1 vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc1n duty1 b1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xc0p duty0 b0 vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc0n duty0 b0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xdut in duty4 duty3 duty2 duty1 duty0 clk_out vdda 0 clkout

* load: the PHY's 100 fF and the duty comparator, strobed by a 25 MHz clock through two inverters
Cphy clk_out 0 100f
vstrobe strobe 0 pulse(0 {vdd} 5n 100p 100p 20n 40n)
Xt1p t1 strobe vaux vaux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xt1n t1 strobe 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt2p clk t1 vaux vaux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xt2n clk t1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwt1 t1 0 1f
Cwclk clk 0 2f
Xcmp clk_out clk cmp vaux 0 dutycmp
.end
