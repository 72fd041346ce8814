* clkout testbench: duty, edge delays, edge rate and power at one trim code
.include spice/clkout.spice
.include spice/dutycmp.spice
.param fin=800e6 din=0.5 d4=1 d3=0 d2=0 d1=0 d0=0
.param per={1/fin} tedge=60p

* supplies: the block alone on vblk, so power_mw is its own and the load's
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

* trim code: static levels from kit inverters, as the logic's cells would drive them
vb4 b4 0 {(1-d4)*vdd}
vb3 b3 0 {(1-d3)*vdd}
vb2 b2 0 {(1-d2)*vdd}
vb1 b1 0 {(1-d1)*vdd}
vb0 b0 0 {(1-d0)*vdd}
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

* a 1 ps step limit fails at the last point in some runs, so the limit is 1.5 ps
.tran 0.5p {9.2*per} 0 1.5p

* figures from the sixth cycle on, after the ramps have settled
.meas tran in_up_s when v(in)={vdd/2} rise=6
.meas tran in_down_s when v(in)={vdd/2} fall=6
.meas tran in_next_s when v(in)={vdd/2} rise=7
.meas tran out_up_s when v(clk_out)={vdd/2} rise=6
.meas tran out_down_s when v(clk_out)={vdd/2} fall=6
.meas tran out_next_s when v(clk_out)={vdd/2} rise=7
.meas tran duty_pct param='100*(out_down_s-out_up_s)/(out_next_s-out_up_s)'
.meas tran in_duty_pct param='100*(in_down_s-in_up_s)/(in_next_s-in_up_s)'
.meas tran rise_delay_ps param='1e12*(out_up_s-in_up_s)'
.meas tran fall_delay_ps param='1e12*(out_down_s-in_down_s)'

* edges, 20-80 % at clk_out and 10-90 % at in
.meas tran out_rise_s trig v(clk_out) val={0.2*vdd} rise=6 targ v(clk_out) val={0.8*vdd} rise=6
.meas tran out_fall_s trig v(clk_out) val={0.8*vdd} fall=6 targ v(clk_out) val={0.2*vdd} fall=6
.meas tran edge_rise_ps param='1e12*out_rise_s'
.meas tran edge_fall_ps param='1e12*out_fall_s'
.meas tran edge_ps param='max(edge_rise_ps,edge_fall_ps)'
.meas tran in_rise_s trig v(in) val={0.1*vdd} rise=6 targ v(in) val={0.9*vdd} rise=6
.meas tran in_fall_s trig v(in) val={0.9*vdd} fall=6 targ v(in) val={0.1*vdd} fall=6
.meas tran in_edge_ps param='1e12*max(in_rise_s,in_fall_s)'

* power over four whole periods
.meas tran supply_a avg i(vblk) from={5*per} to={9*per}
.meas tran power_mw param='-1e3*supply_a*vdd'
.end
