* alsring feedback divider, clk / (nsel + 4)
.subckt count clk nsel2 nsel1 nsel0 fb resetb vdda vssa
* clock phases
XMclkn_p clkn clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives sixteen pass gates
XMclkn_n clkn clk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives sixteen pass gates
XMclkbuf_p clkbuf clkn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives sixteen pass gates
XMclkbuf_n clkbuf clkn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives sixteen pass gates

* reset
XMreset_p reset resetb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static level, minimum
XMreset_n reset resetb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum

* load value 4 - nsel, zero for codes 4 to 7
XMnsel0n_p nsel0n nsel0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static level, minimum
XMnsel0n_n nsel0n nsel0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMnsel1n_p nsel1n nsel1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static level, minimum
XMnsel1n_n nsel1n nsel1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMload2_n0 load2 nsel2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMload2_n1 load2 nsel1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMload2_n2 load2 nsel0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMload2_p0 load2_p0 nsel2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack
XMload2_p1 load2_p1 nsel1 load2_p0 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack
XMload2_p2 load2 nsel0 load2_p1 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack
XMload1_n00 load1 nsel2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMload1_n10 load1 nsel1 load1_n10 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two-high stack
XMload1_n11 load1_n10 nsel0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two-high stack
XMload1_n20 load1 nsel1n load1_n20 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two-high stack
XMload1_n21 load1_n20 nsel0n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two-high stack
XMload1_p00 load1_p0 nsel2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack
XMload1_p10 load1_p1 nsel1 load1_p0 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack
XMload1_p11 load1_p1 nsel0 load1_p0 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack
XMload1_p20 load1 nsel1n load1_p1 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack
XMload1_p21 load1 nsel0n load1_p1 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack
XMload0_n0 load0 nsel2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMload0_n1 load0 nsel0n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMload0_p0 load0_p0 nsel2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMload0_p1 load0 nsel0n load0_p0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack

* count up from the load value, reload after 7
XMreload0n_p0 reload0n q2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ feeds one gate, light load
XMreload0n_p1 reload0n q1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ feeds one gate, light load
XMreload0n_p2 reload0n load0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ feeds one gate, light load
XMreload0n_n0 reload0n q2 reload0n_n0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
XMreload0n_n1 reload0n_n0 q1 reload0n_n1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
XMreload0n_n2 reload0n_n1 load0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
XMd0_p0 d0 q0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one pass gate
XMd0_p1 d0 reload0n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one pass gate
XMd0_n0 d0 q0 d0_n0 vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
XMd0_n1 d0_n0 reload0n vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
XMreload1n_p0 reload1n q2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ feeds one gate, light load
XMreload1n_p1 reload1n load1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ feeds one gate, light load
XMreload1n_n0 reload1n q2 reload1n_n0 vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
XMreload1n_n1 reload1n_n0 load1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
XMd1_n00 d1 q1 d1_n00 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
XMd1_n01 d1_n00 q0 d1_n01 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
XMd1_n02 d1_n01 reload1n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
XMd1_n10 d1 q1n d1_n10 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMd1_n11 d1_n10 q0n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMd1_p00 d1_p0 q1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
XMd1_p01 d1_p0 q0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
XMd1_p02 d1_p0 reload1n vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
XMd1_p10 d1 q1n d1_p0 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
XMd1_p11 d1 q0n d1_p0 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
XMcarryn_p0 carryn q1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two gates
XMcarryn_p1 carryn q0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two gates
XMcarryn_n0 carryn q1 carryn_n0 vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
XMcarryn_n1 carryn_n0 q0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
XMreload2_n0 reload2 carryn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load
XMreload2_n1 reload2 load2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load
XMreload2_p0 reload2_p0 carryn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMreload2_p1 reload2 load2 reload2_p0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMd2_n00 d2 q2 d2_n00 vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
XMd2_n01 d2_n00 reload2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
XMd2_n10 d2 q2n d2_n10 vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
XMd2_n11 d2_n10 carryn vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
XMd2_p00 d2_p0 q2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
XMd2_p01 d2_p0 reload2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
XMd2_p10 d2 q2n d2_p0 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
XMd2_p11 d2 carryn d2_p0 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack

* The flops reset to state 5, so fb rises on the second clk after release.
* flop bit0, set
XMbit0_in_n d0 clkn bit0_master vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit0_in_p d0 clkbuf bit0_master vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit0_mastern_n0 bit0_mastern bit0_master vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives slave pass gate
XMbit0_mastern_n1 bit0_mastern reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives slave pass gate
XMbit0_mastern_p0 bit0_mastern_p0s bit0_master vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMbit0_mastern_p1 bit0_mastern reset bit0_mastern_p0s vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMbit0_keep_p bit0_keep bit0_mastern vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak
XMbit0_keep_n bit0_keep bit0_mastern vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak
XMbit0_hold_n bit0_keep clkbuf bit0_master vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit0_hold_p bit0_keep clkn bit0_master vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit0_out_n bit0_mastern clkbuf bit0_slave vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit0_out_p bit0_mastern clkn bit0_slave vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMq0_p0 q0 bit0_slave vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives counter logic
XMq0_p1 q0 resetb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives counter logic
XMq0_n0 q0 bit0_slave q0_n0s vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMq0_n1 q0_n0s resetb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMq0n_p q0n q0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper, also gives complement
XMq0n_n q0n q0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, also gives complement
XMbit0_back_n q0n clkn bit0_slave vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit0_back_p q0n clkbuf bit0_slave vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate

* flop bit1, cleared
XMbit1_in_n d1 clkn bit1_master vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit1_in_p d1 clkbuf bit1_master vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit1_mastern_p0 bit1_mastern bit1_master vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives slave pass gate
XMbit1_mastern_p1 bit1_mastern resetb vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives slave pass gate
XMbit1_mastern_n0 bit1_mastern bit1_master bit1_mastern_n0s vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
XMbit1_mastern_n1 bit1_mastern_n0s resetb vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
XMbit1_keep_p bit1_keep bit1_mastern vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak
XMbit1_keep_n bit1_keep bit1_mastern vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak
XMbit1_hold_n bit1_keep clkbuf bit1_master vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit1_hold_p bit1_keep clkn bit1_master vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit1_out_n bit1_mastern clkbuf bit1_slave vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit1_out_p bit1_mastern clkn bit1_slave vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMq1_n0 q1 bit1_slave vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives counter logic
XMq1_n1 q1 reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives counter logic
XMq1_p0 q1_p0s bit1_slave vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
XMq1_p1 q1 reset q1_p0s vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
XMq1n_p q1n q1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper, also gives complement
XMq1n_n q1n q1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, also gives complement
XMbit1_back_n q1n clkn bit1_slave vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit1_back_p q1n clkbuf bit1_slave vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate

* flop bit2, set
XMbit2_in_n d2 clkn bit2_master vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit2_in_p d2 clkbuf bit2_master vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit2_mastern_n0 bit2_mastern bit2_master vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives slave pass gate
XMbit2_mastern_n1 bit2_mastern reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives slave pass gate
XMbit2_mastern_p0 bit2_mastern_p0s bit2_master vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMbit2_mastern_p1 bit2_mastern reset bit2_mastern_p0s vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMbit2_keep_p bit2_keep bit2_mastern vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak
XMbit2_keep_n bit2_keep bit2_mastern vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak
XMbit2_hold_n bit2_keep clkbuf bit2_master vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit2_hold_p bit2_keep clkn bit2_master vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit2_out_n bit2_mastern clkbuf bit2_slave vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit2_out_p bit2_mastern clkn bit2_slave vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMq2_p0 q2 bit2_slave vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives counter logic
XMq2_p1 q2 resetb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives counter logic
XMq2_n0 q2 bit2_slave q2_n0s vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMq2_n1 q2_n0s resetb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMq2n_p q2n q2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper, also gives complement
XMq2n_n q2n q2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, also gives complement
XMbit2_back_n q2n clkn bit2_slave vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMbit2_back_p q2n clkbuf bit2_slave vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate

* fb high in states 6 and 7, retimed on clk
XMfbnextn_p0 fbnextn q2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light load
XMfbnextn_p1 fbnextn q1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light load
XMfbnextn_n0 fbnextn q2 fbnextn_n0 vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
XMfbnextn_n1 fbnextn_n0 q1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack

* flop output, set
XMoutput_in_n fbnextn clkn output_master vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMoutput_in_p fbnextn clkbuf output_master vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMoutput_mastern_n0 output_mastern output_master vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives slave pass gate
XMoutput_mastern_n1 output_mastern reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives slave pass gate
XMoutput_mastern_p0 output_mastern_p0s output_master vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMoutput_mastern_p1 output_mastern reset output_mastern_p0s vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMoutput_keep_p output_keep output_mastern vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak
XMoutput_keep_n output_keep output_mastern vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak
XMoutput_hold_n output_keep clkbuf output_master vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMoutput_hold_p output_keep clkn output_master vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMoutput_out_n output_mastern clkbuf output_slave vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMoutput_out_p output_mastern clkn output_slave vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMfbn_p0 fbn output_slave vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives output inverter
XMfbn_p1 fbn resetb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives output inverter
XMfbn_n0 fbn output_slave fbn_n0s vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMfbn_n1 fbn_n0s resetb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMfbkeep_p fbkeep fbn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper, also gives complement
XMfbkeep_n fbkeep fbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, also gives complement
XMoutput_back_n fbkeep clkn output_slave vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMoutput_back_p fbkeep clkbuf output_slave vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMfb_p fb fbn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives detector, logic and routing
XMfb_n fb fbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives detector, logic and routing

* wiring
Cwclkn clkn vssa 3f
Cwclkbuf clkbuf vssa 3f
Cwreset reset vssa 3f
Cwnsel0n nsel0n vssa 1f
Cwnsel1n nsel1n vssa 1f
Cwload2_p0 load2_p0 vssa 1f
Cwload2_p1 load2_p1 vssa 1f
Cwload1_n10 load1_n10 vssa 1f
Cwload1_n20 load1_n20 vssa 1f
Cwload1_p0 load1_p0 vssa 1f
Cwload1_p1 load1_p1 vssa 1f
Cwload0_p0 load0_p0 vssa 1f
Cwload2 load2 vssa 1f
Cwload1 load1 vssa 1f
Cwload0 load0 vssa 1f
Cwreload0n_n0 reload0n_n0 vssa 1f
Cwreload0n_n1 reload0n_n1 vssa 1f
Cwd0_n0 d0_n0 vssa 1f
Cwreload1n_n0 reload1n_n0 vssa 1f
Cwd1_n00 d1_n00 vssa 1f
Cwd1_n01 d1_n01 vssa 1f
Cwd1_n10 d1_n10 vssa 1f
Cwd1_p0 d1_p0 vssa 1f
Cwcarryn_n0 carryn_n0 vssa 1f
Cwreload2_p0 reload2_p0 vssa 1f
Cwd2_n00 d2_n00 vssa 1f
Cwd2_n10 d2_n10 vssa 1f
Cwd2_p0 d2_p0 vssa 1f
Cwreload0n reload0n vssa 1f
Cwd0 d0 vssa 1f
Cwreload1n reload1n vssa 1f
Cwd1 d1 vssa 1f
Cwcarryn carryn vssa 1f
Cwreload2 reload2 vssa 1f
Cwd2 d2 vssa 1f
Cwbit0_mastern_p0s bit0_mastern_p0s vssa 1f
Cwq0_n0s q0_n0s vssa 1f
Cwbit0_master bit0_master vssa 1f
Cwbit0_mastern bit0_mastern vssa 1f
Cwbit0_keep bit0_keep vssa 1f
Cwbit0_slave bit0_slave vssa 1f
Cwq0 q0 vssa 2f
Cwq0n q0n vssa 2f
Cwbit1_mastern_n0s bit1_mastern_n0s vssa 1f
Cwq1_p0s q1_p0s vssa 1f
Cwbit1_master bit1_master vssa 1f
Cwbit1_mastern bit1_mastern vssa 1f
Cwbit1_keep bit1_keep vssa 1f
Cwbit1_slave bit1_slave vssa 1f
Cwq1 q1 vssa 2f
Cwq1n q1n vssa 2f
Cwbit2_mastern_p0s bit2_mastern_p0s vssa 1f
Cwq2_n0s q2_n0s vssa 1f
Cwbit2_master bit2_master vssa 1f
Cwbit2_mastern bit2_mastern vssa 1f
Cwbit2_keep bit2_keep vssa 1f
Cwbit2_slave bit2_slave vssa 1f
Cwq2 q2 vssa 2f
Cwq2n q2n vssa 2f
Cwfbnextn_n0 fbnextn_n0 vssa 1f
Cwfbnextn fbnextn vssa 1f
Cwoutput_mastern_p0s output_mastern_p0s vssa 1f
Cwfbn_n0s fbn_n0s vssa 1f
Cwoutput_master output_master vssa 1f
Cwoutput_mastern output_mastern vssa 1f
Cwoutput_keep output_keep vssa 1f
Cwoutput_slave output_slave vssa 1f
Cwfbn fbn vssa 1f
Cwfbkeep fbkeep vssa 1f
Cwfb fb vssa 3f
.ends count
