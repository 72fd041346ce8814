* alsring duty comparator
.subckt dutycmp clk_out clk cmp vdda vssa

* complement at the load
* The complement stays high about one trim step longer than clk_out stays low, which puts the trip
* point about half a step above 50%, so the search keeps the code nearest 50% and not the last one
* below it.
XMcn clkb clk_out vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ kept at 3 um, a narrower one spreads the skew more over corners
XMcp clkb clk_out vdda vdda sky130_fd_pr__pfet_01v8 w=9.3 l=0.15 ad=2.697 as=2.697 pd=19.18 ps=19.18 $ threshold above mid-supply, 5 to 11 ps of skew over the corners

* averager of clk_out, two 40 kohm 1 pF sections, slow pole near 100 ns
XRp1 clk_out midp vssa sky130_fd_pr__res_high_po w=1 l=120 $ 40 kohm keeps clk_out load light
XCp1 midp vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, first pole
XRp2 midp avgp vssa sky130_fd_pr__res_high_po w=1 l=120 $ 40 kohm, second pole
XCp2 avgp vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, absorbs latch kickback

* averager of the complement
XRn1 clkb midn vssa sky130_fd_pr__res_high_po w=1 l=120 $ matches clk_out averager
XCn1 midn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matches clk_out averager
XRn2 midn avgn vssa sky130_fd_pr__res_high_po w=1 l=120 $ matches clk_out averager
XCn2 avgn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matches clk_out averager

* strongarm latch, evaluates while clk is high
* The pair's gate charge pulls both averages down by about 40 mV while clk is high. The dip is
* common to both sides and has recovered by the next decision.
XMtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast turn-on of the pair
XMinp xp avgp tail vssa sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 32 um2 for 0.85 mV, wide for gain
XMinn xn avgn tail vssa sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 32 um2 for 0.85 mV, wide for gain
XMlnp on op xp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for matching, short for speed
XMlnn op on xn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for matching, short for speed
XMlpp on op vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for matching, short for speed
XMlpn op on vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for matching, short for speed
XMrop on clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset within half a clk period
XMron op clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset within half a clk period
XMrxp xp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair drains, no memory
XMrxn xn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair drains, no memory

* latch output buffers, equal loads in reset whatever cmp holds
XMsn set on vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold ignores the common dip
XMsp set on vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low threshold ignores the common dip
XMrn rst op vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold ignores the common dip
XMrp rst op vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low threshold ignores the common dip

* hold latch, a pulse on set makes q high
XMqn1 q rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only a latch node to pull
XMqn2 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only a latch node to pull
XMqp1 sq rst vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice width
XMqp2 q qb sq vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice width
XMbn1 qb set vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only a latch node to pull
XMbn2 qb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only a latch node to pull
XMbp1 sqb set vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice width
XMbp2 qb q sqb vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice width

* output driver
XMon cmp qb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a flop input and wire
XMop cmp qb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a flop input and wire

* wiring
Cwclkb clkb vssa 2f
Cwmidp midp vssa 3f
Cwavgp avgp vssa 3f
Cwmidn midn vssa 3f
Cwavgn avgn vssa 3f
Cwtail tail vssa 1f
Cwxp xp vssa 1f
Cwxn xn vssa 1f
Cwon on vssa 1f
Cwop op vssa 1f
Cwset set vssa 1f
Cwrst rst vssa 1f
Cwq q vssa 1f
Cwqb qb vssa 1f
Cwsq sq vssa 1f
Cwsqb sqb vssa 1f
Cwcmp cmp vssa 3f
.ends dutycmp
