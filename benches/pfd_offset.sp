* pfd and pump static offset: vctrl free, drift of vctrl at a fixed phase error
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
vfbfirst fbsrc fbrest pulse(0 {vdd} {tref-5n} 100p 100p {per/2-100p} {100u})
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
.tran 5p 2.4u 0 25p

.meas tran v1 avg v(vctrl) from=1.2u to=1.6u
.meas tran v2 avg v(vctrl) from=2.0u to=2.4u
.meas tran drift_mv_per_us param='1e3*(v2-v1)/0.8e-6*1e-6'
.end
