* alsring phase-frequency detector, compact
.subckt pfd refclk fb up upb dn dnb inphase vdda vssa

* up flop, armed while refclk is low
XPup_arm_clock up_arm_p refclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rearms within a half cycle
XPup_arm_reset up_arm rst up_arm_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rearms within a half cycle
XNup_arm_reset up_arm rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ disarms early in the reset pulse
XNup_arm_hold up_arm up_state_b up_clocked vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the set edge barely dips arm
XPup_arm_hold up_arm up_state_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the reset pulldown
XNup_set_arm up_state_b up_arm up_clocked vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ short clock to output delay
XNup_set_clock up_clocked refclk vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ short clock to output delay
XPup_set_reset up_state_b up_arm vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears the state within the reset pulse
XPup_state_hold up_state_b up_early vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to the set stack
* up and upb from one node, an inverter against an always-on pass gate
* The complement drivers are skewed so that each pump switch pair is briefly both on
* at a handover. upb falls a little before up rises and rises a little after up
* falls, and dnb does the opposite against dn. With all four crossing at mid-rail both
* switches of a pair were off for a moment, and the down steering node, recharged
* from vctrl afterwards, added about 33 ps of down charge a pulse at tt.
XPup_first up_early up_state_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives both branches and the reset gate
XNup_first up_early up_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives both branches and the reset gate
XPupb_drive upb up_early vdda vdda sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ weak pull-up, upb rises after up falls
XNupb_drive upb up_early vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ strong pull-down, upb falls before up rises
XNup_pass up vdda up_early vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on, one inverter delay
XPup_pass up vssa up_early vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, one inverter delay

* dn flop, armed while fb is low
XPdn_arm_clock dn_arm_p fb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rearms within a half cycle
XPdn_arm_reset dn_arm rst dn_arm_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rearms within a half cycle
XNdn_arm_reset dn_arm rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ disarms early in the reset pulse
XNdn_arm_hold dn_arm dn_state_b dn_clocked vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the set edge barely dips arm
XPdn_arm_hold dn_arm dn_state_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the reset pulldown
XNdn_set_arm dn_state_b dn_arm dn_clocked vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ short clock to output delay
XNdn_set_clock dn_clocked fb vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ short clock to output delay
XPdn_set_reset dn_state_b dn_arm vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears the state within the reset pulse
XPdn_state_hold dn_state_b dn_early vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to the set stack
* dn and dnb from one node, an inverter against an always-on pass gate
XPdn_first dn_early dn_state_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives both branches and the reset gate
XNdn_first dn_early dn_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives both branches and the reset gate
XPdnb_drive dnb dn_early vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ strong pull-up, dnb rises before dn falls
XNdnb_drive dnb dn_early vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ weak pull-down, dnb falls after dn rises
XNdn_pass dn vdda dn_early vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on, one inverter delay
XPdn_pass dn vssa dn_early vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, one inverter delay

* reset when both are set, delayed against the dead zone
XPboth_up both_b up_early vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pair, releases the reset
XPboth_dn both_b dn_early vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pair, releases the reset
XNboth_up both_b up_early both_mid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair into the delay resistor
XNboth_dn both_mid dn_early vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair into the delay resistor
XRreset both_b both_slow vssa sky130_fd_pr__res_high_po w=0.35 l=2.7 $ with Creset sets the overlap
XCreset both_slow vssa sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ with Rreset sets the overlap
XPrst rst both_slow vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four flop gates
XNrst rst both_slow vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four flop gates

* refclk delayed by 2 ns
XRref_late refclk ref_slow vssa sky130_fd_pr__res_high_po w=0.35 l=16 $ with Cref_late sets 2 ns
XCref_late ref_slow vssa sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ with Rref_late sets 2 ns
XPref_late_b ref_late_b ref_slow vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, slow ramp input
XNref_late_b ref_late_b ref_slow vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, slow ramp input
XPref_late ref_late ref_late_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharpens the sample clock
XNref_late ref_late ref_late_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sharpens the sample clock

* late sample of up or dn, single-phase flop
XPlate_in_up late_in_p upb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, 25 MHz sample
XPlate_in_dn late_in_p dnb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, 25 MHz sample
XPlate_in_clock late_x ref_late late_in_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, 25 MHz sample
XNlate_in_up late_x upb late_in_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample
XNlate_in_dn late_in_n dnb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample
XPlate_y late_y ref_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, 25 MHz sample
XNlate_y late_y late_x late_y_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample
XNlate_y_clock late_y_n ref_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample
XPlate_q late_q late_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, 25 MHz sample
XNlate_q late_q late_y late_q_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample
XNlate_q_clock late_q_n ref_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample

* dn delayed by 2 ns, sampled on refclk
XRdn_late dnb dn_slow vssa sky130_fd_pr__res_high_po w=0.35 l=14.5 $ with Cdn_late sets 2 ns
XCdn_late dn_slow vssa sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ with Rdn_late sets 2 ns
XRup_match upb up_match vssa sky130_fd_pr__res_high_po w=0.35 l=14.5 $ same load on upb as on dnb
XCup_match up_match vssa sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ same load on upb as on dnb
XPlead_in lead_in_p dn_slow vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, slow ramp input
XPlead_in_clock dn_late refclk lead_in_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, 25 MHz sample
XNlead_in dn_late dn_slow vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, slow ramp input
XPlead_y lead_y refclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, 25 MHz sample
XNlead_y lead_y dn_late lead_y_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample
XNlead_y_clock lead_y_n refclk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample
XPlead_q lead_q lead_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, 25 MHz sample
XNlead_q lead_q lead_y lead_q_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample
XNlead_q_clock lead_q_n refclk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample

* inphase when neither sample is set
XPinphase_late inphase_p late_q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, static level
XPinphase_lead inphase lead_q inphase_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, static level
XNinphase_late inphase late_q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static level
XNinphase_lead inphase lead_q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static level

* fb sees the refclk-only gate loads
XCfb_match fb vssa sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ matches the delay and lead sample loads

* wiring
Cwup_arm_p up_arm_p vssa 1f
Cwup_arm up_arm vssa 1f
Cwrst rst vssa 2f
Cwup_state_b up_state_b vssa 1f
Cwup_clocked up_clocked vssa 1f
Cwup_early up_early vssa 1f
Cwup up vssa 2f
Cwupb upb vssa 2f
Cwdn_arm_p dn_arm_p vssa 1f
Cwdn_arm dn_arm vssa 1f
Cwdn_state_b dn_state_b vssa 1f
Cwdn_clocked dn_clocked vssa 1f
Cwdn_early dn_early vssa 1f
Cwdn dn vssa 2f
Cwdnb dnb vssa 2f
Cwboth_b both_b vssa 1f
Cwboth_mid both_mid vssa 1f
Cwboth_slow both_slow vssa 1f
Cwref_slow ref_slow vssa 2f
Cwref_late_b ref_late_b vssa 1f
Cwref_late ref_late vssa 1f
Cwlate_in_p late_in_p vssa 1f
Cwlate_x late_x vssa 1f
Cwlate_in_n late_in_n vssa 1f
Cwlate_y late_y vssa 1f
Cwlate_y_n late_y_n vssa 1f
Cwlate_q late_q vssa 1f
Cwlate_q_n late_q_n vssa 1f
Cwdn_slow dn_slow vssa 2f
Cwup_match up_match vssa 1f
Cwlead_in_p lead_in_p vssa 1f
Cwdn_late dn_late vssa 1f
Cwlead_y lead_y vssa 1f
Cwlead_y_n lead_y_n vssa 1f
Cwlead_q lead_q vssa 1f
Cwlead_q_n lead_q_n vssa 1f
Cwinphase_p inphase_p vssa 1f
Cwinphase inphase vssa 2f
.ends pfd
