* dutycmp settling testbench: averager difference after a 16-step duty change
.include spice/dutycmp.spice

.param fin=800e6 fclk=25e6
.param lsb_ps=8.25 steps=16 edge=50p
.param before=0.5 after={0.5+steps*lsb_ps*1e-12*fin}
* the run ends forty comparator cycles after the step, so its last ones stand for the settled value
.param tstep=100n tstop=1700n

* supplies: the block alone on vdut
Vdut vdda 0 {vdd}
Vdrv vdrv 0 {vdd}

* clk_out driver: pulses at the duty before and after the step, then the strong buffer of the dutycmp testbench
* Pulse sources put a breakpoint on every edge, so the duty stays exact at a 20 ps step limit. The
* step falls on a comparator clock edge, as a new trial code would, and between two pulses.
vbefore early 0 pulse(0 {vdd} 0 {edge} {edge} {before/fin-edge} {1/fin})
vafter late 0 pulse(0 {vdd} 0 {edge} {edge} {after/fin-edge} {1/fin})
bsrc src 0 v=(time < {tstep}) ? v(early) : v(late)
XMan bufa src 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMap bufa src vdrv vdrv sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMbn clk_out bufa 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMbp clk_out bufa vdrv vdrv sky130_fd_pr__pfet_01v8 w=26.5 l=0.15 ad=7.69 as=7.69 pd=53.58 ps=53.58
Cout clk_out 0 100f

* 25 MHz comparator clock through two inverters, rising at 20 ns and every 40 ns after
Vclk csrc 0 pulse(0 {vdd} {0.5/fclk} 100p 100p {0.5/fclk-100p} {1/fclk})
XMcan clka csrc 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMcap clka csrc vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcbn clk clka 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMcbp clk clka vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwclk clk 0 5f

XDUT clk_out clk cmp vdda 0 dutycmp

XMln flopx cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMlp flopx cmp vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* averagers start at their values for the first level
.ic v(xdut.midp)={vdd*before} v(xdut.avgp)={vdd*before} v(xdut.midn)={vdd*(1-before)} v(xdut.avgn)={vdd*(1-before)}

.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam fclk={fclk}
.tran 1p {tstop} 0 20p

.control
run
let vdiff = v(xdut.avgp) - v(xdut.avgn)

* difference just before each comparator clock edge, from the step to the end
let period = 1/fclk
let count = floor((tstop - tstep)/period)
let index = 0
while index le count
  let at = tstep + index*period - 0.2n
  meas tran probe find vdiff at=$&at
  let label = index
  echo "vdiff_cycle$&label = $&probe"
  let index = index + 1
end
.endc
.end
