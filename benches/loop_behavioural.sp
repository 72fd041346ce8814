* alsring loop closed on behavioural detector, pump and oscillator around the kit filter
.include spice/filter.spice
.param fref=25e6 ndiv=32 icp=20.3e-6 kvf=0.35 v0=0.825 step=1n
.param f0={ndiv*fref} kv={kvf*f0}

vdd vdda 0 {vdd}
x1 vctrl vc1 vtune vdda 0 filter

* fb phase in reference cycles, integrated on a 1 F node
Cphi phi 0 1
Bphi 0 phi i={(f0 + kv*(v(vtune) - v0))/ndiv}
* time error at the detector, ref early is positive (up)
Berr err 0 v={time - v(phi)/fref}
* averaged pump: Icp times the error's share of a reference period, within one period
Bpump 0 vctrl i={icp*max(min(v(err)*fref, 1), -1)}

.ic v(phi)={-step*fref} v(vctrl)={v0} v(vc1)={v0} v(vtune)={v0}
.tran 2n 5u uic
.meas tran err_min min v(err) from=0 to=5u
.meas tran err_end find v(err) at=5u
.meas tran settle when v(err)=50e-12 fall=last
.meas tran undershoot_ps param='-1e12*err_min'
.meas tran err_end_ps param='1e12*err_end'
.meas tran settle_us param='1e6*settle'
.end
