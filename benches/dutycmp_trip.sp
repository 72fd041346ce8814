* dutycmp trip testbench: clk_out duty at which cmp flips, clkout at code 16 as the source
.include spice/clkout.spice
.include spice/dutycmp.spice
.param fin=800e6 fclk=25e6
.param per={1/fin}
.param low=0.4975 high=0.5125 tplat=100n tramp=450n
.param icp={vdd*low} icn={vdd*(1-low)}

* supplies
vblk vdda 0 {vdd}
vaux vaux 0 {vdd}

* clock source with a slowly swept duty
* A sawtooth compared with the duty level gives a clock whose duty follows the level one for one,
* with an offset that the steady run measures at clk_out.
* The level rises from low to high and falls back at the same rate, so the averagers' lag
* moves the two flips by the same amount in opposite directions.
vsaw saw 0 pulse(0 1 0 {per-20p} 20p 0 {per})
vlevel level 0 pwl(0 {low} {tplat} {low} {tplat+tramp+1p} {high} {tplat+2*tramp+2p} {low})
bsrc src 0 v={vdd}*0.5*(1+tanh((v(level)-v(saw))/0.02))
Xs1p s1 src vaux vaux sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs1n s1 src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2p in s1 vaux vaux sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xs2n in s1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cws1 s1 0 1f
Cwin in 0 3f

* trim code 16 from kit inverters
vlow bitlow 0 0
vhigh bithigh 0 {vdd}
Xc4p duty4 bitlow vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc4n duty4 bitlow 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xc3p duty3 bithigh vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc3n duty3 bithigh 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xc2p duty2 bithigh vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc2n duty2 bithigh 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xc1p duty1 bithigh vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc1n duty1 bithigh 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xc0p duty0 bithigh vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc0n duty0 bithigh 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xdrv in duty4 duty3 duty2 duty1 duty0 clk_out vdda 0 clkout
Cphy clk_out 0 100f

* 25 MHz comparator clock through two inverters, first rise at 20 ns
vclk csrc 0 pulse(0 {vdd} {0.5/fclk} 100p 100p {0.5/fclk-100p} {1/fclk})
XMcan clka csrc 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMcap clka csrc vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcbn clk clka 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMcbp clk clka vaux vaux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwclk clk 0 5f

Xdut clk_out clk cmp vaux 0 dutycmp

* stand-in for the logic flop's D input
XMln flopx cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMlp flopx cmp vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* averagers start near their values at the low level, the latch holding 0
.ic v(xdut.midp)={icp} v(xdut.avgp)={icp} v(xdut.midn)={icn} v(xdut.avgn)={icn}
.ic v(xdut.q)={vdd} v(xdut.qb)=0

.csparam tplat={tplat}
.csparam tramp={tramp}
.param tstep=5p
.tran 1p {tplat+2*tramp+3p} 0 {tstep}

.control
run
let half = v(vaux)[0]/2

* clk_out duty over the last eight cycles of the plateau, against the level
let tmid = tplat - 12n
let high = 0
foreach k 1 2 3 4 5 6 7 8
  meas tran trise when v(clk_out)=$&half rise=$k td=$&tmid
  meas tran tfall when v(clk_out)=$&half fall=1 td=$&trise
  let high = high + tfall - trise
end
meas tran tfirst when v(clk_out)=$&half rise=1 td=$&tmid
meas tran tninth when v(clk_out)=$&half rise=9 td=$&tmid
meas tran plateau_level avg v(level) from=$&tmid to=$&tninth
let plateau_duty_pct = 100*high/(tninth - tfirst)
let duty_offset_pct = plateau_duty_pct - 100*plateau_level
echo "plateau_duty_pct = $&plateau_duty_pct"
echo "duty_offset_pct = $&duty_offset_pct"

* the waveforms' own averages over the same cycles
meas tran mean_clk avg v(clk_out) from=$&tfirst to=$&tninth
meas tran mean_clkb avg v(xdut.clkb) from=$&tfirst to=$&tninth
echo "mean_clk_v = $&mean_clk"
echo "mean_clkb_v = $&mean_clkb"

* the flips, cleared first since a failed meas keeps its old value
if tramp < 1e-9
  quit
end
let tup = -1
let tdown = -1
meas tran tup when v(cmp)=$&half rise=1 td=$&tplat
let tpeak = tplat + tramp
meas tran tdown when v(cmp)=$&half fall=1 td=$&tpeak
echo "flip_up_s = $&tup"
echo "flip_down_s = $&tdown"
.endc
.end
