* d2sdiv converter bench, divider load
* The pulse sources stand in for the ring's taps, for delay, edges and power. Their edges are
* symmetric, so the duty error on the ring's own taps comes from python3 -m alsring.converter.
.include spice/d2sdiv.spice
.include spice/div4.spice
.param fin=800e6 swing=0.6
* inp offset, top-level droop below vdd and ring edge time
.param offset=0 droop=0 tedge=120p
.param period={1/fin} nset=6

* ring taps through the diode loads (3 kohm) and their wiring
vsp srcp 0 pulse({vdd-droop-swing+offset} {vdd-droop+offset} {period/4} {tedge} {tedge} {period/2-tedge} {period})
vsn srcn 0 pulse({vdd-droop} {vdd-droop-swing} {period/4} {tedge} {tedge} {period/2-tedge} {period})
Xrp srcp inp 0 sky130_fd_pr__res_high_po w=1 l=8.2
Xrn srcn inn 0 sky130_fd_pr__res_high_po w=1 l=8.2
Cwp inp 0 5f
Cwn inn 0 5f

vdut vdda 0 {vdd}
x1 inp inn out vdda 0 d2sdiv

* load: the divider it drives, held out of reset, on its own supply
vload vddl 0 {vdd}
xdiv out q vddl vddl 0 div4
Cq q 0 5f

.tran {period/200} {(nset+5.5)*period} 0 {period/100}

* input crossings of cycle nset, delays taken modulo the period
.meas tran tin_r when v(inp)=v(inn) rise=1 td={nset*period}
.meas tran tin_f when v(inp)=v(inn) fall=1 td={nset*period}

* output crossings over four cycles
.meas tran tr1 when v(out)={vdd/2} rise=1 td={nset*period}
.meas tran tr2 when v(out)={vdd/2} rise=2 td={nset*period}
.meas tran tr3 when v(out)={vdd/2} rise=3 td={nset*period}
.meas tran tr4 when v(out)={vdd/2} rise=4 td={nset*period}
.meas tran tf1 when v(out)={vdd/2} fall=1 td={nset*period}
.meas tran tf2 when v(out)={vdd/2} fall=2 td={nset*period}
.meas tran tf3 when v(out)={vdd/2} fall=3 td={nset*period}
.meas tran tf4 when v(out)={vdd/2} fall=4 td={nset*period}
.meas tran t20 when v(out)={0.2*vdd} rise=1 td={nset*period}
.meas tran t80 when v(out)={0.8*vdd} rise=1 td={nset*period}
.meas tran idut avg i(vdut) from={nset*period} to={(nset+4)*period}

.meas tran thigh param='(tf1+tf2+tf3+tf4-tr1-tr2-tr3-tr4)/4'
.meas tran duty_pct param='100*(thigh<0 ? thigh+period : thigh)/period'
.meas tran duty_err_ps param='1e12*(duty_pct/100-0.5)*period'
.meas tran tpd_rise_ps param='1e12*(tr1<tin_r ? tr1-tin_r+period : tr1-tin_r)'
.meas tran tpd_fall_ps param='1e12*(tf1<tin_f ? tf1-tin_f+period : tf1-tin_f)'
.meas tran edge_ps param='1e12*(t80<t20 ? t80-t20+period : t80-t20)'
.meas tran power_mw param='-1e3*idut*vdd'
.end
