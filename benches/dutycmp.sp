* dutycmp testbench: decision, average difference, ripple and power
.include spice/dutycmp.spice

.param dout=0.5
.param fin=800e6
.param fclk=25e6
.param tdec=1020n
.param tedge=50p
.param lsb_ps=8.25

* supplies: the block alone on vdut
Vdut vdda 0 {vdd}
Vdrv vdrv 0 {vdd}

* clk_out driver, a strong CMOS buffer from a pulse source
* The ratios hold the buffer's own duty error near 0.01% at tt, ss and ff.
Vclkout src 0 pulse(0 {vdd} 0 {tedge} {tedge} {dout/fin-tedge} {1/fin})
XMan bufa src 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMap bufa src vdrv vdrv sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMbn clk_out bufa 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMbp clk_out bufa vdrv vdrv sky130_fd_pr__pfet_01v8 w=26.5 l=0.15 ad=7.69 as=7.69 pd=53.58 ps=53.58
Cout clk_out 0 100f

* sense source for the power drawn through clk_out
Vsense clk_out clk_pin 0
Bpin pin 0 V = {vdd}*max(i(vsense),0)

* 25 MHz comparator clock through two inverters
Vclk csrc 0 pulse(0 {vdd} {0.5/fclk} 100p 100p {0.5/fclk-100p} {1/fclk})
XMcan clka csrc 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMcap clka csrc vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcbn clk clka 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMcbp clk clka vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwclk clk 0 5f

* device under test
XDUT clk_pin clk cmp vdda 0 dutycmp

* stand-in for the logic flop's D input (inv_1 sized gate)
XMln flopx cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMlp flopx cmp vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* averagers start at mid-supply, and the hold latch on the wrong side so that the decision time shows
.ic v(xdut.midp)={vdd/2} v(xdut.avgp)={vdd/2} v(xdut.midn)={vdd/2} v(xdut.avgn)={vdd/2}
.ic v(xdut.q)={dout<0.5 ? vdd : 0} v(xdut.qb)={dout<0.5 ? 0 : vdd}

.csparam tdec={tdec}
.csparam fin={fin}
.csparam lsb_ps={lsb_ps}
.tran {0.02/fin} {tdec+10n} 0 {0.02/fin}

.control
run
let half = v(vdda)[0]/2
let vdiff = v(xdut.avgp) - v(xdut.avgn)
let tend = tdec
let tmid = tend - 40e-9

* duty of clk_out over eight cycles
let high = 0
foreach k 1 2 3 4 5 6 7 8
  meas tran trise when v(clk_out)=$&half rise=$k td=$&tmid
  meas tran tfall when v(clk_out)=$&half fall=1 td=$&trise
  let high = high + tfall - trise
end
meas tran tfirst when v(clk_out)=$&half rise=1 td=$&tmid
meas tran tninth when v(clk_out)=$&half rise=9 td=$&tmid
let duty_pct = 100*high/(tninth - tfirst)
echo "duty_pct = $&duty_pct"

* difference of the waveforms' own averages over one comparator cycle, and the part not due to duty
* The complement is meant to stay high one trim step (lsb_ps) longer, so skew_mv is what is
* left once that step is taken out, and complement_skew_ps is the whole skew.
meas tran mclk avg v(clk_out) from=$&tmid to=$&tend
meas tran mclkb avg v(xdut.clkb) from=$&tmid to=$&tend
let wave_diff_mv = 1000*(mclk - mclkb)
echo "wave_diff_mv = $&wave_diff_mv"
let skew_whole_mv = wave_diff_mv - 1000*2*half*(2*duty_pct/100 - 1)
let complement_skew_ps = -1e12*skew_whole_mv/(1000*2*half*fin)
echo "complement_skew_ps = $&complement_skew_ps"
let skew_mv = skew_whole_mv + 1000*2*half*lsb_ps*1e-12*fin
echo "skew_mv = $&skew_mv"

* decision
meas tran avgdiff find vdiff at=$&tend
let avg_diff_mv = 1000*avgdiff
echo "avg_diff_mv = $&avg_diff_mv"
let tcmp = tend + 10e-9
meas tran vcmp find v(cmp) at=$&tcmp
let cmpbit = vcmp gt half
echo "cmp = $&cmpbit"
let wrong = abs(v(cmp) - vcmp) gt half
let decision_ns = 1e9*vecmax(time*wrong)
echo "decision_ns = $&decision_ns"

* averager settling, first time the difference reaches 90% of its value at the decision
let reached = (vdiff/avgdiff) ge 0.9
let settle_ns = 1e9*vecmin(time + 1*(1 - reached))
echo "settle_ns = $&settle_ns"

* ripple over the last 2.5 ns ahead of the decision, two cycles at 800 MHz
let rfrom = tend - 3.5e-9
let rto = tend - 1e-9
meas tran ripp pp v(xdut.avgp) from=$&rfrom to=$&rto
meas tran ripd pp vdiff from=$&rfrom to=$&rto
let ripple_mv = 1000*ripp
let ripple_diff_mv = 1000*ripd
echo "ripple_mv = $&ripple_mv"
echo "ripple_diff_mv = $&ripple_diff_mv"

* power over one comparator cycle: supply plus what clk_out delivers
meas tran isup avg i(vdut) from=$&tmid to=$&tend
meas tran pinput avg v(pin) from=$&tmid to=$&tend
let supply_mw = -1000*isup*2*half
let input_mw = 1000*pinput
let power_mw = supply_mw + input_mw
echo "supply_mw = $&supply_mw"
echo "input_mw = $&input_mw"
echo "power_mw = $&power_mw"
.endc
.end
