* alsring feedback divider, clk / (nsel + 4)
.subckt count clk nsel2 nsel1 nsel0 fb resetb vdda vssa

* clock phases, masters open and slaves shut in reset
XMclockn_p0 clockn clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives six pass gates
XMclockn_p1 clockn resetb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives six pass gates
XMclockn_n0 clockn clk clockn_n vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack
XMclockn_n1 clockn_n resetb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack
XMclock_p clock clockn vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives six pass gates
XMclock_n clock clockn vssa vssa sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ drives six pass gates

* ring hold
* Flops lead and fb form a two-bit Johnson ring that steps only while advance is high.
* advance = not (advance and (nsel2 or nsel1.lead or nsel0.leadb.fb)) drops for one clk after
* nsel of the four ring states, so one ring period, and one fb period, is nsel + 4 clk cycles
* (eight for codes 5 to 7).
XMadvance_d_n0 advance_d advance advance_d_n vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high stack
XMadvance_d_n1 advance_d_n nsel2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high stack
XMadvance_d_n2 advance_d_n nsel1 advance_d_n2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high stack
XMadvance_d_n3 advance_d_n2 lead vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high stack
XMadvance_d_n4 advance_d_n nsel0 advance_d_n4 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high stack
XMadvance_d_n5 advance_d_n4 leadb advance_d_n5 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high stack
XMadvance_d_n6 advance_d_n5 fb_q vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high stack
XMadvance_d_p0 advance_d advance vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one pass gate
XMadvance_d_p1 advance_d_p1 nsel2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack
XMadvance_d_p2 advance_d_p2 nsel1 advance_d_p1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack
XMadvance_d_p3 advance_d_p2 lead advance_d_p1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack
XMadvance_d_p4 advance_d nsel0 advance_d_p2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack
XMadvance_d_p5 advance_d leadb advance_d_p2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack
XMadvance_d_p6 advance_d fb_q advance_d_p2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack

* flop advance, set in reset
* The keepers are plain inverters, so every write overdrives one. Cold ss sets the pass gate
* widths and keeper lengths below.
XMadvance_in_n advance_master clockn advance_d vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ outdrives the keeper
XMadvance_in_p advance_master clock advance_d vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ outdrives the keeper
XMadvance_masterb_p advance_masterb advance_master vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ writes the slave through its keeper
XMadvance_masterb_n advance_masterb advance_master vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ writes the slave through its keeper
XMadvance_keep_p advance_master advance_masterb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
XMadvance_keep_n advance_master advance_masterb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
XMadvance_out_n advance_slave clock advance_masterb vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ outdrives the keeper
XMadvance_out_p advance_slave clockn advance_masterb vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ outdrives the keeper
XMadvance_q_p0 advance advance_slave vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two enables and logic
XMadvance_q_p1 advance resetb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two enables and logic
XMadvance_q_n0 advance advance_slave advance_q_n vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMadvance_q_n1 advance_q_n resetb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
XMadvance_hold_p advance_slave advance vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
XMadvance_hold_n advance_slave advance vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel

* flop lead, holds while advance is low
* It stores leadb, so that reset (slave node pulled high) starts the ring at lead = 1, fb = 0
* and fb rises on the first clk after release.
XMlead_enable_n lead_d advance fb_q vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ outdrives the keeper
XMlead_enable_p lead_d advance_slave fb_q vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ outdrives the keeper
XMlead_in_n lead_master clockn lead_d vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ outdrives the keeper
XMlead_in_p lead_master clock lead_d vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ outdrives the keeper
XMlead_masterb_p lead_masterb lead_master vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ writes the slave through its keeper
XMlead_masterb_n lead_masterb lead_master vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ writes the slave through its keeper
XMlead_keep_p lead_master lead_masterb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
XMlead_keep_n lead_master lead_masterb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
XMlead_out_n lead_slave clock lead_masterb vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ outdrives the keeper
XMlead_out_p lead_slave clockn lead_masterb vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ outdrives the keeper
XMlead_q_p leadb lead_slave vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives inverter and logic
XMlead_q_n leadb lead_slave vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives inverter and logic
XMlead_hold_p lead_slave leadb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
XMlead_hold_n lead_slave leadb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
XMlead_reset lead_slave resetb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overrides the weak keeper only
XMlead_p lead leadb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives pass gate and logic
XMlead_n lead leadb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives pass gate and logic

* flop fb, holds while advance is low, cleared in reset
XMfb_enable_n fb_d advance lead vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ outdrives the keeper
XMfb_enable_p fb_d advance_slave lead vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ outdrives the keeper
XMfb_in_n fb_master clockn fb_d vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ outdrives the keeper
XMfb_in_p fb_master clock fb_d vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ outdrives the keeper
XMfb_masterb_p fb_masterb fb_master vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ writes the slave through its keeper
XMfb_masterb_n fb_masterb fb_master vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ writes the slave through its keeper
XMfb_keep_p fb_master fb_masterb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
XMfb_keep_n fb_master fb_masterb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
XMfb_out_n fb_slave clock fb_masterb vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ outdrives the keeper
XMfb_out_p fb_slave clockn fb_masterb vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ outdrives the keeper
XMfb_q_p fb_q fb_slave vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the ring logic and the buffer
XMfb_q_n fb_q fb_slave vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ drives the ring logic and the buffer
XMfb_hold_p fb_slave fb_q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
XMfb_hold_n fb_slave fb_q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
XMfb_reset fb_slave resetb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overrides the weak keeper only

* fb output buffer, a copy of refin's two stages
* The detector compares fb and refclk at its own thresholds, so the two edges must have the same
* slope there, or the reading moves with the threshold.
XMfb_pre_p fb_b fb_q vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as refin's first stage
XMfb_pre_n fb_b fb_q vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as refin's first stage
XMfb_drive_p fb fb_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as refin's driver, same edge into the detector
XMfb_drive_n fb fb_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as refin's driver, same edge into the detector

* wiring
Cwclockn clockn vssa 3f
Cwclockn_n clockn_n vssa 1f
Cwclock clock vssa 3f
Cwadvance_d advance_d vssa 1f
Cwadvance advance vssa 2f
Cwadvance_d_n advance_d_n vssa 1f
Cwadvance_d_n2 advance_d_n2 vssa 1f
Cwlead lead vssa 2f
Cwadvance_d_n4 advance_d_n4 vssa 1f
Cwleadb leadb vssa 2f
Cwadvance_d_n5 advance_d_n5 vssa 1f
Cwfb_q fb_q vssa 3f
Cwfb_b fb_b vssa 1f
Cwfb fb vssa 10f
Cwadvance_d_p1 advance_d_p1 vssa 1f
Cwadvance_d_p2 advance_d_p2 vssa 1f
Cwadvance_master advance_master vssa 1f
Cwadvance_masterb advance_masterb vssa 1f
Cwadvance_slave advance_slave vssa 1f
Cwadvance_q_n advance_q_n vssa 1f
Cwlead_d lead_d vssa 1f
Cwlead_master lead_master vssa 1f
Cwlead_masterb lead_masterb vssa 1f
Cwlead_slave lead_slave vssa 1f
Cwfb_d fb_d vssa 1f
Cwfb_master fb_master vssa 1f
Cwfb_masterb fb_masterb vssa 1f
Cwfb_slave fb_slave vssa 1f
.ends count
