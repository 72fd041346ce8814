* div4 testbench: divide ratio, duty, power and reset
.include spice/d2sdiv.spice
.include spice/div4.spice
.include spice/count.spice

.param fclk=800e6
* tap high level below vdd, and its swing
.param droop=0.05 swing=0.6
.param tclk={1/fclk}
.param tedge={min(120p, tclk/5)}
.param tres=5n
.param tstop={tres + 56*tclk + 1n}

* supplies, the divider on its own for power
vbench vbench 0 {vdd}
vdiv vdiv 0 {vdd}

* ring taps through the 3 kohm diode loads
vsp srcp 0 pulse({vdd-droop-swing} {vdd-droop} 0.2n {tedge} {tedge} {tclk/2-tedge} {tclk})
vsn srcn 0 pulse({vdd-droop} {vdd-droop-swing} 0.2n {tedge} {tedge} {tclk/2-tedge} {tclk})
Xrp srcp inp 0 sky130_fd_pr__res_high_po w=1 l=8.2
Xrn srcn inn 0 sky130_fd_pr__res_high_po w=1 l=8.2
Cwinp inp 0 5f
Cwinn inn 0 5f
Xd2s inp inn clk vbench 0 d2sdiv

* reset from a static CMOS level
vrst rst 0 pwl(0 0 {tres} 0 {tres + 100p} {vdd})
Xrp1 rstb rst vbench vbench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrn1 rstb rst 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrp2 resetb rstb vbench vbench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrn2 resetb rstb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cwrstb rstb 0 1f
Cwresetb resetb 0 2f

Xdut clk q resetb vdiv 0 div4

* the counter at M = 8 as load
Xcount q vbench 0 0 fb resetb vbench 0 count
Cfb fb 0 5f

.options method=trap
.tran 1p {tstop} 0 {tclk/100}

* held in reset
.meas tran q_reset_v max v(q) from=1n to={tres}
.meas tran t_release when v(resetb)={vdd/2} rise=1
.meas tran t_first when v(q)={vdd/2} rise=1 td={tres}
.meas tran start_ns param='(t_first - t_release)*1e9'

* divide ratio and duty over eight output cycles, after four
.meas tran t_rise5 when v(q)={vdd/2} rise=5 td={tres}
.meas tran t_rise13 when v(q)={vdd/2} rise=13 td={tres}
.meas tran t_fall12 when v(q)={vdd/2} fall=12 td={tres}
.meas tran period param='(t_rise13 - t_rise5)/8'
.meas tran fq_mhz param='1e-6/period'
.meas tran ratio param='fclk*period'
.meas tran duty_pct param='100*(t_fall12 - t_rise5 - 7*period)/period'
.meas tran i_div avg i(vdiv) from={tres + 20*tclk} to={tres + 52*tclk}
.meas tran power_mw param='-1e3*vdd*i_div'
.end
