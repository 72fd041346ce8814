* alsring clock generator, top level
.subckt alsring ref band3 band2 band1 band0 nsel2 nsel1 nsel0 icp3 icp2 icp1 icp0
+ duty4 duty3 duty2 duty1 duty0 preset pump_en resetb clk_out refclk fb inphase cmp vctrl vdda vssa

* reference and detector
xrefin ref refclk vdda vssa refin
xpfd refclk fb up upb dn dnb inphase vdda vssa pfd

* pump and filter
xpump up upb dn dnb icp3 icp2 icp1 icp0 pump_en preset vpreset vctrl vc1 vdda vssa pump
xfilter vctrl vc1 vtune vdda vssa filter

* ring
xvco vtune band3 band2 band1 band0 preset outp3 outp2 outp1 outp0 outn3 outn2 outn1 outn0 vpreset vdda vssa vco

* converters on taps 3 and 1
xd2sclk outp3 outn3 clkd vdda vssa d2s
xd2sdiv outp1 outn1 divin vdda vssa d2sdiv

* dummy input stages keep taps 0 and 2 loaded like 1 and 3
XNdum0p dum0p outp0 dum0t vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the d2s input pair
XNdum0n dum0n outn0 dum0t vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the d2s input pair
XRdum0t dum0t vssa vssa sky130_fd_pr__res_high_po w=0.35 l=10 $ same tail current as the d2s
XRdum0p vdda dum0p vssa sky130_fd_pr__res_high_po w=0.35 l=20 $ same drain swing as the d2s
XRdum0n vdda dum0n vssa sky130_fd_pr__res_high_po w=0.35 l=20 $ same drain swing as the d2s
XNdum2p dum2p outp2 dum2t vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the d2s input pair
XNdum2n dum2n outn2 dum2t vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the d2s input pair
XRdum2t dum2t vssa vssa sky130_fd_pr__res_high_po w=0.35 l=10 $ same tail current as the d2s
XRdum2p vdda dum2p vssa sky130_fd_pr__res_high_po w=0.35 l=20 $ same drain swing as the d2s
XRdum2n vdda dum2n vssa sky130_fd_pr__res_high_po w=0.35 l=20 $ same drain swing as the d2s
Cwdum0 dum0t vssa 1f
Cwdum2 dum2t vssa 1f

* feedback divider
xdiv4 divin div4q resetb vdda vssa div4
xcount div4q nsel2 nsel1 nsel0 fb resetb vdda vssa count

* output and corrector
xclkout clkd duty4 duty3 duty2 duty1 duty0 clk_out vdda vssa clkout
xdutycmp clk_out refclk cmp vdda vssa dutycmp
.ends alsring
