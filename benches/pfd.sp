* pfd bench: overlap, skew, pump current stop, lock sample and power at 25 MHz
.include spice/pfd.spice
.include spice/pump.spice
.include spice/filter.spice
.param err=0 per=40n tref=12n fbhigh=8n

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

* fb against refclk, cycle by cycle:
*   0      5 ns early, so that the dn copy can be timed
*   1 to 3 err, 0 for the overlap, skew and current stop measured in cycle 3
*          (with err = 1p, net_ps shows the dead zone)
*   4 to 9 +1, -1, +3, -3, +10 and -10 ns, each read on inphase before the next refclk edge
.param t0={tref-5n} t1={tref+per+err} t2={tref+2*per+err} t3={tref+3*per+err}
.param t4={tref+4*per+1n} t5={tref+5*per-1n} t6={tref+6*per+3n} t7={tref+7*per-3n}
.param t8={tref+8*per+10n} t9={tref+9*per-10n}
vrefsrc refsrc 0 pulse(0 {vdd} {tref} 100p 100p {per/2-100p} {per})
vfbsrc fbsrc 0 pwl(0 0
+ {t0} 0 {t0+100p} {vdd} {t0+fbhigh} {vdd} {t0+fbhigh+100p} 0
+ {t1} 0 {t1+100p} {vdd} {t1+fbhigh} {vdd} {t1+fbhigh+100p} 0
+ {t2} 0 {t2+100p} {vdd} {t2+fbhigh} {vdd} {t2+fbhigh+100p} 0
+ {t3} 0 {t3+100p} {vdd} {t3+fbhigh} {vdd} {t3+fbhigh+100p} 0
+ {t4} 0 {t4+100p} {vdd} {t4+fbhigh} {vdd} {t4+fbhigh+100p} 0
+ {t5} 0 {t5+100p} {vdd} {t5+fbhigh} {vdd} {t5+fbhigh+100p} 0
+ {t6} 0 {t6+100p} {vdd} {t6+fbhigh} {vdd} {t6+fbhigh+100p} 0
+ {t7} 0 {t7+100p} {vdd} {t7+fbhigh} {vdd} {t7+fbhigh+100p} 0
+ {t8} 0 {t8+100p} {vdd} {t8+fbhigh} {vdd} {t8+fbhigh+100p} 0
+ {t9} 0 {t9+100p} {vdd} {t9+fbhigh} {vdd} {t9+fbhigh+100p} 0)
Xdref refsrc refclk vdrv 0 drive
Xdfb fbsrc fb vdrv 0 drive
Xpfd refclk fb up upb dn dnb inphase vpfd 0 pfd

* load: the pump at code 12 with its filter, and a logic flop input on inphase
* The up inputs go to one pump and the down inputs to a second one, so each output
* still sees one pump's switch gates while each pump's current into vctrl is pure up
* or pure down. vctrl is held at the window's middle, so the pump's own capacitance
* on vctrl takes no share of the sensed current.
Vpresetlevel vpreset 0 0.825
Xpumpup up upb 0 vpump vpump vpump 0 0 vpump 0 vpreset vctrlup vc1up vpump 0 pump
Xfilterup vctrlup vc1up vtuneup vpump 0 filter
Vsenseup vctrlup vhold 0
Xpumpdn 0 vpump dn dnb vpump vpump 0 0 vpump 0 vpreset vctrldn vc1dn vpump 0 pump
Xfilterdn vctrldn vc1dn vtunedn vpump 0 filter
Vsensedn vctrldn vhold 0
Vhold vhold 0 0.825
Cinphase inphase 0 5f
.ic v(vc1up)=0.825 v(vtuneup)=0.825 v(vc1dn)=0.825 v(vtunedn)=0.825

* tight tolerance and a 5 ps step, or the 1 ps steps of err and the current edges
* drown in timestep noise (a 20 ps step moved stop_skew_ps by 4 ps for 1 ps of err)
.option reltol=1e-4

.control
tran 1p 417n 0 5p
let vdd = v(vpfd)[0]
let mid = vdd / 2

* widths and skew in cycle 3, which starts at 132 ns
meas tran upr_s when v(up)=$&mid rise=1 td=120n
meas tran upf_s when v(up)=$&mid fall=1 td=120n
meas tran dnr_s when v(dn)=$&mid rise=1 td=120n
meas tran dnf_s when v(dn)=$&mid fall=1 td=120n
let uptime_ps = 1e12 * (upf_s - upr_s)
let dntime_ps = 1e12 * (dnf_s - dnr_s)
let overlap_ps = 1e12 * ((upf_s lt dnf_s ? upf_s : dnf_s) - (upr_s gt dnr_s ? upr_s : dnr_s))
let net_ps = uptime_ps - dntime_ps
let skew_ps = 1e12 * (upr_s - dnr_s)
echo "uptime_ps = $&uptime_ps"
echo "dntime_ps = $&dntime_ps"
echo "net_ps = $&net_ps"
echo "overlap_ps = $&overlap_ps"
echo "skew_ps = $&skew_ps"

* the inputs at the detector, refclk against fb
meas tran refr_s when v(refclk)=$&mid rise=1 td=120n
meas tran fbr_s when v(fb)=$&mid rise=1 td=120n
let input_skew_ps = 1e12 * (refr_s - fbr_s)
echo "input_skew_ps = $&input_skew_ps"

* true and complement: crossing levels and offsets at mid-rail
meas tran upxr_v find v(up) when v(up)=v(upb) cross=1 td=120n
meas tran upxf_v find v(up) when v(up)=v(upb) cross=2 td=120n
meas tran dnxr_v find v(dn) when v(dn)=v(dnb) cross=1 td=120n
meas tran dnxf_v find v(dn) when v(dn)=v(dnb) cross=2 td=120n
meas tran upbf_s when v(upb)=$&mid fall=1 td=120n
meas tran upbr_s when v(upb)=$&mid rise=1 td=120n
meas tran dnbf_s when v(dnb)=$&mid fall=1 td=120n
meas tran dnbr_s when v(dnb)=$&mid rise=1 td=120n
let upalignr_ps = 1e12 * (upr_s - upbf_s)
let upalignf_ps = 1e12 * (upf_s - upbr_s)
let dnalignr_ps = 1e12 * (dnr_s - dnbf_s)
let dnalignf_ps = 1e12 * (dnf_s - dnbr_s)
echo "upalignr_ps = $&upalignr_ps"
echo "upalignf_ps = $&upalignf_ps"
echo "dnalignr_ps = $&dnalignr_ps"
echo "dnalignf_ps = $&dnalignf_ps"

* pump currents into vctrl
* An edge is the time at which a step of the current's own level next to that edge
* would carry the same charge as the sensed current does across it. Charges run from
* 60 ps inside the pulse to 640 ps outside it, because the trapezoidal steps make the
* sensed current ring about its mean, and levels are averaged over the 80 ps further in.
* The settled levels of the 3 ns pulses in cycles 6 (up) and 7 (down) give the widths.
let iup = i(vsenseup)
let idn = -i(vsensedn)
meas tran iup_on avg iup from=253.3n to=254.9n
meas tran idn_on avg idn from=290.3n to=292n
let iup_ua = iup_on * 1e6
let idn_ua = idn_on * 1e6
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
let start_in = (upr_s gt dnr_s ? upr_s : dnr_s) + 60p
let start_out = start_in - 700p
let start_level = start_in + 80p
let stop_in = (upf_s lt dnf_s ? upf_s : dnf_s) - 60p
let stop_out = stop_in + 700p
let stop_level = stop_in - 80p
meas tran iup_start avg iup from=$&start_in to=$&start_level
meas tran idn_start avg idn from=$&start_in to=$&start_level
meas tran iup_stop avg iup from=$&stop_level to=$&stop_in
meas tran idn_stop avg idn from=$&stop_level to=$&stop_in
meas tran qup_start integ iup from=$&start_out to=$&start_in
meas tran qdn_start integ idn from=$&start_out to=$&start_in
meas tran qup_stop integ iup from=$&stop_in to=$&stop_out
meas tran qdn_stop integ idn from=$&stop_in to=$&stop_out
meas tran qup_pulse integ iup from=$&start_out to=$&stop_out
meas tran qdn_pulse integ idn from=$&start_out to=$&stop_out
let start_skew_ps = 1e12 * (qup_start / iup_start - qdn_start / idn_start)
let stop_skew_ps = 1e12 * (qdn_stop / idn_stop - qup_stop / iup_stop)
let width_skew_ps = 1e12 * (qdn_pulse / idn_on - qup_pulse / iup_on)
echo "start_skew_ps = $&start_skew_ps"
echo "stop_skew_ps = $&stop_skew_ps"
echo "width_skew_ps = $&width_skew_ps"

* lock sample, read 1 ns before the refclk edge after each phase error
meas tran inphase_v3 find v(inphase) at=171n
meas tran inphase_v4 find v(inphase) at=211n
meas tran inphase_v5 find v(inphase) at=251n
meas tran inphase_v6 find v(inphase) at=291n
meas tran inphase_v7 find v(inphase) at=331n
meas tran inphase_v8 find v(inphase) at=371n
meas tran inphase_v9 find v(inphase) at=411n
let inphase_0 = inphase_v3 gt mid ? 1 : 0
let inphase_p1ns = inphase_v4 gt mid ? 1 : 0
let inphase_m1ns = inphase_v5 gt mid ? 1 : 0
let inphase_p3ns = inphase_v6 gt mid ? 1 : 0
let inphase_m3ns = inphase_v7 gt mid ? 1 : 0
let inphase_p10ns = inphase_v8 gt mid ? 1 : 0
let inphase_m10ns = inphase_v9 gt mid ? 1 : 0
echo "inphase_0 = $&inphase_0"
echo "inphase_p1ns = $&inphase_p1ns"
echo "inphase_m1ns = $&inphase_m1ns"
echo "inphase_p3ns = $&inphase_p3ns"
echo "inphase_m3ns = $&inphase_m3ns"
echo "inphase_p10ns = $&inphase_p10ns"
echo "inphase_m10ns = $&inphase_m10ns"

* the two 2 ns delays
meas tran refdelay_s trig v(refclk) val=$&mid rise=1 td=120n targ v(xpfd.ref_late) val=$&mid rise=1 td=120n
meas tran dndelay_s trig v(dn) val=$&mid rise=1 td=6n targ v(xpfd.dn_late) val=$&mid rise=1 td=6n
let refdelay_ns = refdelay_s * 1e9
let dndelay_ns = dndelay_s * 1e9
echo "refdelay_ns = $&refdelay_ns"
echo "dndelay_ns = $&dndelay_ns"

* detector supply power over cycles 1 and 2, pump excluded
meas tran ipfd_a avg i(vpfd) from=52n to=132n
let power_mw = -1e3 * ipfd_a * vdd
echo "power_mw = $&power_mw"
.endc
.end
