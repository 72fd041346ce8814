* pfd and pump static offset from the real refin and count, vctrl free on the filter
.include spice/refin.spice
.include spice/count.spice
.include spice/pfd.spice
.include spice/pump.spice
.include spice/filter.spice
.param tdref=30n tedge=1n fclk=200e6

vdrv vdrv 0 {vdd}
vblk vblk 0 {vdd}

* reference: 25 MHz through 50 ohm and the 1 pF pad into refin
vrefsrc refsrc 0 pulse(0 {vdd} {tdref} {tedge} {tedge} {20n-tedge} 40n)
Rsrc refsrc ref 50
Cpad ref 0 1p
Xrefin ref refclk vblk 0 refin

* counter clock as from div4, a 60 ps pulse through two kit inverters
vclk clksrc 0 pulse(0 {vdd} {0.5/fclk} 60p 60p {0.5/fclk-60p} {1/fclk})
XDca clkb clksrc vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDcb clkb clksrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDcc clk clkb vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDcd clk clkb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cclkb clkb 0 1f
Cclk clk 0 3f

* resetb released at 20 ns, nsel = 4 for N/4 = 8
vreset resetsrc 0 pwl(0 0 20n 0 20.1n {vdd})
XDra resetn resetsrc vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDrb resetn resetsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDrc resetb resetn vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDrd resetb resetn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cresetn resetn 0 1f
Cresetb resetb 0 3f
Xcount clk vdrv 0 0 fb resetb vblk 0 count

* the logic's clock and counter inputs, each on 10 fF of routing
XKa refclklogic refclk vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKb refclklogic refclk 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Crefclklogic refclklogic 0 1f
Crefclk refclk 0 10f
XLa fblogic fb vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLb fblogic fb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cfblogic fblogic 0 1f
Cfb fb 0 10f

* detector, pump at code 12 and filter; the sense source carries the pump's net current
Xpfd refclk fb up upb dn dnb inphase vblk 0 pfd
Cinphase inphase 0 5f
Vpresetlevel vpreset 0 0.825
Xpump up upb dn dnb vblk vblk 0 0 vblk 0 vpreset vctrl vc1 vblk 0 pump
Vsense vctrl vfilt 0
Xfilter vfilt vc1 vtune vblk 0 filter
.ic v(vfilt)=0.825 v(vc1)=0.825 v(vtune)=0.825

.option reltol=1e-4

* A short run finds the phase that the reference delay gives. Two runs then place fb
* about 60 ps late and 60 ps early, and the pump's net charge over ten cycles in each
* is interpolated to zero. The phase error is fb minus refclk at mid-rail.
* With a 5 ps step limit instead of 25 ps the tt result moves by 2 ps, for 3.5 times the CPU time.
.control
tran 2p 200n 0 25p
let mid = v(vdrv)[0] / 2
set vmid = "$&mid"
meas tran fb_first when v(fb)=$vmid rise=1 td=140n
let ref_from = fb_first - 20n
meas tran ref_first when v(refclk)=$vmid rise=1 td=$&ref_from
let phase_first = fb_first - ref_first
let delay = 30n + phase_first - 60p
let from = delay + 260n
let to = from + 400n
let stop = to + 5n
set late_delay = "$&delay"
set late_from = "$&from"
set late_to = "$&to"
set late_stop = "$&stop"
let delay = 30n + phase_first + 60p
let from = delay + 260n
let to = from + 400n
let stop = to + 5n
set early_delay = "$&delay"
set early_from = "$&from"
set early_to = "$&to"
set early_stop = "$&stop"

* fb about 60 ps late
alterparam tdref = $late_delay
reset
tran 2p $late_stop 0 25p
meas tran fb_late when v(fb)=$vmid rise=1 td=$late_from
meas tran ref_late when v(refclk)=$vmid rise=1 td=$late_from
meas tran q_late integ i(vsense) from=$late_from to=$late_to
let phase = (fb_late - ref_late) * 1e12
let charge = q_late * 1e15 / 10
set late_ps = "$&phase"
set q_late_fc = "$&charge"

* fb about 60 ps early
alterparam tdref = $early_delay
reset
tran 2p $early_stop 0 25p
meas tran fb_early when v(fb)=$vmid rise=1 td=$early_from
meas tran ref_early when v(refclk)=$vmid rise=1 td=$early_from
meas tran q_early integ i(vsense) from=$early_from to=$early_to
let phase = (fb_early - ref_early) * 1e12
let charge = q_early * 1e15 / 10
set early_ps = "$&phase"
set q_early_fc = "$&charge"

* net charge a cycle in fC, and the phase of zero net charge
let late_ps = $late_ps
let early_ps = $early_ps
let q_late_fc = $q_late_fc
let q_early_fc = $q_early_fc
let offset_ps = late_ps - q_late_fc * (early_ps - late_ps) / (q_early_fc - q_late_fc)
echo "late_ps = $&late_ps"
echo "q_late_fc = $&q_late_fc"
echo "early_ps = $&early_ps"
echo "q_early_fc = $&q_early_fc"
echo "offset_ps = $&offset_ps"
.endc
.end
