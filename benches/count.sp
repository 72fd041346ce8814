* count testbench: clk / (nsel + 4) into the detector, beside refin's refclk
.include spice/count.spice
.include spice/pfd.spice
.include spice/refin.spice
.include spice/dutycmp.spice

.param fclk=200e6 s2=1 s1=0 s0=0
.param tclk={1/fclk} nsel={4*s2+2*s1+s0} ratio_set={4+min(nsel,4)}
.param trelease={4*tclk} tstop={trelease+(3+6*ratio_set)*tclk}
.param tstep={min(tclk/50, 100p)}

* The divider alone is on vdda, so the current of Vdda gives its own power.
Vdda vdda 0 {vdd}
Vdrive vdrive 0 {vdd}
Vssa vssa 0 0

* clk as from div4, a 60 ps pulse through two kit inverters
Vclk clksrc vssa pulse(0 {vdd} {tclk/2} 60p 60p {tclk/2-60p} {tclk})
XDca clkb clksrc vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDcb clkb clksrc vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDcc clk clkb vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDcd clk clkb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cclkb clkb vssa 1f
Cclk clk vssa 3f

* resetb rises half a cycle before a clk rise
Vreset resetsrc vssa pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
XDra resetn resetsrc vdrive vdrive sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDrb resetn resetsrc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDrc resetb resetn vdrive vdrive sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDrd resetb resetn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cresetb resetb vssa 3f

* static nsel levels
V2 sel2src vssa {s2*vdd}
V1 sel1src vssa {s1*vdd}
V0 sel0src vssa {s0*vdd}
XDsa sel2n sel2src vdrive vdrive sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDsb sel2n sel2src vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDsc nsel2 sel2n vdrive vdrive sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDsd nsel2 sel2n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDse sel1n sel1src vdrive vdrive sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDsf sel1n sel1src vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDsg nsel1 sel1n vdrive vdrive sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDsh nsel1 sel1n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDsi sel0n sel0src vdrive vdrive sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDsj sel0n sel0src vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDsk nsel0 sel0n vdrive vdrive sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDsl nsel0 sel0n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xcount clk nsel2 nsel1 nsel0 fb resetb vdda vssa count

* refclk as in the top level: the 50 ohm reference and its pad into refin, at the fb frequency
Vref refsrc vssa pulse(0 {vdd} {trelease+tclk*ratio_set/4} 500p 500p {tclk*ratio_set/2-500p} {tclk*ratio_set})
Rref refsrc ref 50
Cpad ref vssa 1p
Xrefin ref refclk vdrive vssa refin

* both detector inputs carry their top-level loads
Xpfd refclk fb up upb dn dnb inphase vdrive vssa pfd
Cup up vssa 3f
Cupb upb vssa 3f
Cdn dn vssa 3f
Cdnb dnb vssa 3f
Xdutycmp vssa refclk cmp vdrive vssa dutycmp
Ccmp cmp vssa 2f

* the logic's clock and counter inputs, each on 10 fF of routing
XKa refclklogic refclk vdrive vdrive sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKb refclklogic refclk vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Crefclklogic refclklogic vssa 1f
Crefclk refclk vssa 10f
XLa fblogic fb vdrive vdrive sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLb fblogic fb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cfblogic fblogic vssa 1f
Cfb fb vssa 10f

.option method=trap trtol=1
.csparam clock_hz={fclk}
.tran {tstep} {tstop} 0 {tstep}

* measurements
* Each meas writes to meas.log, so that the log holds the figures alone.
.control
run
let vmid = v(vdda)[0]/2
let period = 1/clock_hz
let fclk_mhz = clock_hz/1e6

* reset: fb held low, then its first rise
meas tran release when v(resetb)=$&vmid rise=1 > meas.log
let settled = 2*period
meas tran fb_reset_max_v max v(fb) from=$&settled to=$&release > meas.log
meas tran fb_rise1 when v(fb)=$&vmid rise=1 > meas.log
let first_edge_ns = (fb_rise1 - release)*1e9
let first_edge_cycles = (fb_rise1 - release)/period

* frequency and high time over fb edges 2 to 6
meas tran fb_rise2 when v(fb)=$&vmid rise=2 > meas.log
meas tran fb_fall2 when v(fb)=$&vmid fall=2 > meas.log
meas tran fb_rise3 when v(fb)=$&vmid rise=3 > meas.log
meas tran fb_rise6 when v(fb)=$&vmid rise=6 > meas.log
let ffb_mhz = 4/(fb_rise6 - fb_rise2)/1e6
let ratio = (fb_rise6 - fb_rise2)/(4*period)
let fb_high_ns = (fb_fall2 - fb_rise2)*1e9
let fb_low_ns = (fb_rise3 - fb_fall2)*1e9

* delay from the clk rise just before each fb rise
let edge = 2
let delay_sum = 0
let delay_min = 1
let delay_max = 0
while edge le 6
  meas tran fb_rise when v(fb)=$&vmid rise=$&edge > meas.log
  let before = fb_rise - period
  meas tran clk_rise when v(clk)=$&vmid rise=1 td=$&before > meas.log
  let delay = fb_rise - clk_rise
  let delay_sum = delay_sum + delay
  if delay lt delay_min
    let delay_min = delay
  end
  if delay gt delay_max
    let delay_max = delay
  end
  let edge = edge + 1
end
let delay_ps = delay_sum/5*1e12
let delay_spread_ps = (delay_max - delay_min)*1e12

* 20 to 80% edges at the detector inputs, on the third fb edge and the refclk edge after it
let low = 0.2*v(vdda)[0]
let high = 0.8*v(vdda)[0]
meas tran fb_rise_time trig v(fb) val=$&low rise=3 targ v(fb) val=$&high rise=3 > meas.log
meas tran fb_fall_time trig v(fb) val=$&high fall=3 targ v(fb) val=$&low fall=3 > meas.log
meas tran refclk_rise_time trig v(refclk) val=$&low rise=1 td=$&fb_rise3 targ v(refclk) val=$&high rise=1 td=$&fb_rise3 > meas.log
meas tran refclk_fall_time trig v(refclk) val=$&high fall=1 td=$&fb_rise3 targ v(refclk) val=$&low fall=1 td=$&fb_rise3 > meas.log
let fb_rise_ps = fb_rise_time*1e12
let fb_fall_ps = fb_fall_time*1e12
let refclk_rise_ps = refclk_rise_time*1e12
let refclk_fall_ps = refclk_fall_time*1e12
let edge_mismatch_ps = max(abs(fb_rise_ps - refclk_rise_ps), abs(fb_fall_ps - refclk_fall_ps))

* supply power over whole fb periods
meas tran supply_avg avg i(Vdda) from=$&fb_rise2 to=$&fb_rise6 > meas.log
let power_mw = -supply_avg*v(vdda)[0]*1e3

echo "fclk_mhz = $&fclk_mhz"
echo "ffb_mhz = $&ffb_mhz"
echo "ratio = $&ratio"
echo "fb_high_ns = $&fb_high_ns"
echo "fb_low_ns = $&fb_low_ns"
echo "delay_ps = $&delay_ps"
echo "delay_spread_ps = $&delay_spread_ps"
echo "power_mw = $&power_mw"
echo "fb_rise_ps = $&fb_rise_ps"
echo "fb_fall_ps = $&fb_fall_ps"
echo "refclk_rise_ps = $&refclk_rise_ps"
echo "refclk_fall_ps = $&refclk_fall_ps"
echo "edge_mismatch_ps = $&edge_mismatch_ps"
echo "fb_reset_max_v = $&fb_reset_max_v"
echo "first_edge_ns = $&first_edge_ns"
echo "first_edge_cycles = $&first_edge_cycles"
.endc
.end
