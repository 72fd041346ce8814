* refin edge bench
.include spice/refin.spice
.param tedge=1n

vdd vdda 0 {vdd}
vsrc src 0 pulse(0 {vdd} 5n {tedge} {tedge} {20n-tedge} 40n)
Rsrc src ref 50
Cpad ref 0 1p
x1 ref refclk vdda 0 refin

* load: pfd and logic clock stand-in
Cload refclk 0 30f

.tran 5p 130n
.meas tran t_rise trig v(refclk) val={0.2*vdd} rise=2 targ v(refclk) val={0.8*vdd} rise=2
.meas tran t_fall trig v(refclk) val={0.8*vdd} fall=2 targ v(refclk) val={0.2*vdd} fall=2
.meas tran tpd trig v(ref) val={vdd/2} rise=2 targ v(refclk) val={vdd/2} rise=2
.meas tran iavg avg i(vdd) from=45n to=125n
.meas tran edge_ps param='1e12*max(t_rise, t_fall)'
.meas tran delay_ps param='1e12*tpd'
.meas tran power_mw param='-1e3*iavg*vdd'
.end
