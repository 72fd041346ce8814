* pfd bench: pulse widths, skew, lock sample and power at 25 MHz
.include spice/pfd.spice
.include spice/pump.spice
.include spice/filter.spice
.param err=0 fbper=40n
.param per=40n tref=12n tlast={tref+3*per} tend={tlast+25n} tpre={tlast-12n}

* clock drivers, as refin and the counter drive the pfd
.subckt drive a y vdda vssa
XP1 m a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 m a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 y m vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 y m vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwm m vssa 1f
Cwy y vssa 5f
.ends drive

vdrv vdrv 0 {vdd}
vpfd vpfd 0 {vdd}
vpump vpump 0 {vdd}

* The first fb edge comes 5 ns early so that the dn copy can be timed.
* Later fb edges come err after refclk.
vrefsrc refsrc 0 pulse(0 {vdd} {tref} 100p 100p {per/2-100p} {per})
vfbfirst fbsrc fbrest pulse(0 {vdd} {tref-5n} 100p 100p {per/2-100p} {10*tend})
vfbrest fbrest 0 pulse(0 {vdd} {tref+per+err} 100p 100p {fbper/2-100p} {fbper})
Xdref refsrc refclk vdrv 0 drive
Xdfb fbsrc fb vdrv 0 drive
Xpfd refclk fb up upb dn dnb inphase vpfd 0 pfd

* load: the pump at code 12 with the loop filter, and a logic flop input on inphase
Xpump up upb dn dnb vpump vpump 0 0 vpump 0 vctrl vc1 vpump 0 pump
Xfilter vctrl vc1 vtune vpump 0 filter
Cinphase inphase 0 5f
.ic v(vctrl)={vdd/2} v(vc1)={vdd/2}

* tight tolerance, or the 1 ps steps of err drown in timestep noise
.option reltol=1e-4
.tran 2p {tend} 0 20p

* widths and skew in the last cycle
.meas tran upr_s when v(up)={vdd/2} rise=1 td={tpre}
.meas tran upf_s when v(up)={vdd/2} fall=1 td={tpre}
.meas tran dnr_s when v(dn)={vdd/2} rise=1 td={tpre}
.meas tran dnf_s when v(dn)={vdd/2} fall=1 td={tpre}
.meas tran uptime_ps param='1e12*(upf_s-upr_s)'
.meas tran dntime_ps param='1e12*(dnf_s-dnr_s)'
.meas tran net_ps param='1e12*(upf_s-upr_s-dnf_s+dnr_s)'
.meas tran overlap_ps param='1e12*(min(upf_s,dnf_s)-max(upr_s,dnr_s))'
.meas tran skew_ps param='1e12*(upr_s-dnr_s+err)'

* true and complement: crossing levels and time offsets
.meas tran upxr_v find v(up) when v(up)=v(upb) cross=1 td={tpre}
.meas tran upxf_v find v(up) when v(up)=v(upb) cross=2 td={tpre}
.meas tran dnxr_v find v(dn) when v(dn)=v(dnb) cross=1 td={tpre}
.meas tran dnxf_v find v(dn) when v(dn)=v(dnb) cross=2 td={tpre}
.meas tran upbf_s when v(upb)={vdd/2} fall=1 td={tpre}
.meas tran upbr_s when v(upb)={vdd/2} rise=1 td={tpre}
.meas tran dnbf_s when v(dnb)={vdd/2} fall=1 td={tpre}
.meas tran dnbr_s when v(dnb)={vdd/2} rise=1 td={tpre}
.meas tran upalignr_ps param='1e12*(upr_s-upbf_s)'
.meas tran upalignf_ps param='1e12*(upf_s-upbr_s)'
.meas tran dnalignr_ps param='1e12*(dnr_s-dnbf_s)'
.meas tran dnalignf_ps param='1e12*(dnf_s-dnbr_s)'

* lock sample, settled late in the last cycle
.meas tran inphase_v find v(inphase) at={tlast+20n}
.meas tran inphase param='inphase_v > vdd/2 ? 1 : 0'

* the two 2 ns delays
.meas tran refdelay_s trig v(refclk) val={vdd/2} rise=1 td={tpre} targ v(xpfd.ref_late) val={vdd/2} rise=1 td={tpre}
.meas tran dndelay_s trig v(dn) val={vdd/2} rise=1 td={tref-6n} targ v(xpfd.dn_late) val={vdd/2} rise=1 td={tref-6n}
.meas tran refdelay_ns param='1e9*refdelay_s'
.meas tran dndelay_ns param='1e9*dndelay_s'

* average level of up and dn over the last two cycles
.meas tran upavg_v avg v(up) from={tlast-2*per} to={tlast}
.meas tran dnavg_v avg v(dn) from={tlast-2*per} to={tlast}
.meas tran upduty_pct param='100*upavg_v/vdd'
.meas tran dnduty_pct param='100*dnavg_v/vdd'

* detector supply power, pump excluded
.meas tran ipfd_a avg i(vpfd) from={tlast-2*per} to={tlast}
.meas tran power_mw param='-1e3*ipfd_a*vdd'
.end
