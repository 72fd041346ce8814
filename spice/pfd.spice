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
XPup_state_hold up_state_b up_set vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to the set stack
XPup_set up_set up_state_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts the reset at once
XNup_set up_set up_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the reset at once

* copy of the reset loop, which holds back the rise of up and upb
* The outputs rise only once this copy has run, so the gate delay of the loop drops
* out of the overlap and Rreset into Creset set what is left. Each stage copies one
* stage of the loop with its load, so the two track over process, supply and temperature.
XPup_lag1 up_lag1 up_state_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of Pup_set
XNup_lag1 up_lag1 up_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of Nup_set
XPup_lag2 up_lag2 up_lag1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the reset gate
XNup_lag2 up_lag2 up_lag1 up_lag2_mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the reset gate
XNup_lag2_foot up_lag2_mid vdda vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the reset gate
XPup_lag3 up_lag3 up_lag2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of Prst
XNup_lag3 up_lag3 up_lag2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of Nrst
XPup_lag3_load vdda up_lag3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the other flop's share of the rst load
XNup_lag3_load vssa up_lag3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the other flop's share of the rst load
XPup_lag4 up_lag4 up_lag3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the arm node
XNup_lag4 up_lag4 up_lag3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the arm node
XPup_lag5 up_lag5 up_lag4 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the state node
XNup_lag5 up_lag5 up_lag4 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the state node
XPup_lag5_load vdda up_lag5 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the state node's other gates
XNup_lag5_load vssa up_lag5 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the state node's other gates
XPup_lag6 up_lag6 up_lag5 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the output gate
XNup_lag6 up_lag6 up_lag5 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the output gate

* up and upb from a NOR of the flop and the copy, then an inverter against an always-on pass gate
* The complement drivers are skewed so that each pump switch pair is briefly both on
* at a handover. upb falls a little before up rises and rises a little after up
* falls, and dnb does the opposite against dn. With all four crossing at mid-rail both
* switches of a pair were off for a moment, and the down steering node, recharged
* from vctrl afterwards, added about 33 ps of down charge a pulse at tt.
XPup_first_lag up_first_p up_lag6 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair, rises after the copy
XPup_first up_early up_state_b up_first_p vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair, output side so the fall sees one drain
XNup_first up_early up_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears the output with the flop
XNup_first_lag up_early up_lag6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, only holds the output low
XPupb_drive upb up_early vdda vdda sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ weak pull-up, upb rises after up falls
XNupb_drive upb up_early vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ strong pull-down, upb falls before up rises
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
XPdn_state_hold dn_state_b dn_set vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to the set stack
XPdn_set dn_set dn_state_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts the reset at once
XNdn_set dn_set dn_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the reset at once

* copy of the reset loop for dn and dnb
XPdn_lag1 dn_lag1 dn_state_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of Pdn_set
XNdn_lag1 dn_lag1 dn_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of Ndn_set
XPdn_lag2 dn_lag2 dn_lag1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the reset gate
XNdn_lag2 dn_lag2 dn_lag1 dn_lag2_mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the reset gate
XNdn_lag2_foot dn_lag2_mid vdda vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the reset gate
XPdn_lag3 dn_lag3 dn_lag2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of Prst
XNdn_lag3 dn_lag3 dn_lag2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of Nrst
XPdn_lag3_load vdda dn_lag3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the other flop's share of the rst load
XNdn_lag3_load vssa dn_lag3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the other flop's share of the rst load
XPdn_lag4 dn_lag4 dn_lag3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the arm node
XNdn_lag4 dn_lag4 dn_lag3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the arm node
XPdn_lag5 dn_lag5 dn_lag4 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the state node
XNdn_lag5 dn_lag5 dn_lag4 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the state node
XPdn_lag5_load vdda dn_lag5 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the state node's other gates
XNdn_lag5_load vssa dn_lag5 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the state node's other gates
XPdn_lag6 dn_lag6 dn_lag5 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the output gate
XNdn_lag6 dn_lag6 dn_lag5 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the output gate

* dn and dnb from a NOR of the flop and the copy, then an inverter against an always-on pass gate
XPdn_first_lag dn_first_p dn_lag6 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair, rises after the copy
XPdn_first dn_early dn_state_b dn_first_p vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair, output side so the fall sees one drain
XNdn_first dn_early dn_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears the output with the flop
XNdn_first_lag dn_early dn_lag6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, only holds the output low
XPdnb_drive dnb dn_early vdda vdda sky130_fd_pr__pfet_01v8 w=2.38 l=0.15 ad=0.6902 as=0.6902 pd=5.34 ps=5.34 $ strong pull-up, dnb rises before dn falls
XNdnb_drive dnb dn_early vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ weak pull-down, dnb falls after dn rises
XNdn_pass dn vdda dn_early vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, one inverter delay
XPdn_pass dn vssa dn_early vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, one inverter delay

* reset when both are set, delayed against the dead zone
XPboth_up both_b up_set vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pair, releases the reset
XPboth_dn both_b dn_set vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pair, releases the reset
XNboth_up both_b up_set both_mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair into the delay resistor
XNboth_dn both_mid dn_set vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair into the delay resistor
XRreset both_b both_slow vssa sky130_fd_pr__res_high_po w=0.35 l=12.5 $ with Creset sets the overlap
XCreset vssa both_slow vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate oxide, which moves far less over the corners than a MIM plate
XPrst rst both_slow vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four flop gates
XNrst rst both_slow vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four flop gates

* refclk delayed by 2 ns
* The delay's resistor hangs behind a buffer, so refclk sees gate loads alone and fb
* can be given the same ones at every resistor and capacitor corner.
XPref_buf_a ref_buf_a refclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, the only delay load on refclk
XNref_buf_a ref_buf_a refclk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, the only delay load on refclk
XPref_buf ref_buf ref_buf_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the resistor, small beside its 16 kohm
XNref_buf ref_buf ref_buf_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the resistor, small beside its 16 kohm
XRref_late ref_buf ref_slow vssa sky130_fd_pr__res_high_po w=0.35 l=14.7 $ with Cref_late sets 2 ns, the buffer included
XCref_late ref_slow vssa sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ with Rref_late sets 2 ns
XPref_late_b ref_late_b ref_slow vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, slow ramp input
XNref_late_b ref_late_b ref_slow vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, slow ramp input
XPref_late ref_late ref_late_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharpens the sample clock
XNref_late ref_late ref_late_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sharpens the sample clock

* late sample of exactly one flop set, single-phase flop
* The flop states are sampled rather than up or dn, which stay high through the whole
* reset loop, so the lock threshold is the 2 ns delay itself.
XPlate_up_only late_p_up up_state_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, 25 MHz sample
XPlate_up_only_dn late_in_p dn_set late_p_up vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, 25 MHz sample
XPlate_dn_only late_p_dn dn_state_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, 25 MHz sample
XPlate_dn_only_up late_in_p up_set late_p_dn vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, 25 MHz sample
XPlate_in_clock late_x ref_late late_in_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, 25 MHz sample
XNlate_both_up late_x up_set late_n_both vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample
XNlate_both_dn late_n_both dn_set vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample
XNlate_none_up late_x up_state_b late_n_none vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample
XNlate_none_dn late_n_none dn_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample
XPlate_y late_y ref_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, 25 MHz sample
XNlate_y late_y late_x late_y_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample
XNlate_y_clock late_y_n ref_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample
XPlate_q late_q late_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, 25 MHz sample
XNlate_q late_q late_y late_q_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample
XNlate_q_clock late_q_n ref_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, 25 MHz sample

* dn delayed by 2 ns, sampled on refclk
XRdn_late dnb dn_slow vssa sky130_fd_pr__res_high_po w=0.35 l=12.6 $ with Cdn_late sets 2 ns
XCdn_late dn_slow vssa sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ with Rdn_late sets 2 ns
XRup_match upb up_match vssa sky130_fd_pr__res_high_po w=0.35 l=12.6 $ same load on upb as on dnb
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
XPfb_buf_a fb_buf_a fb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the delay's input buffer
XNfb_buf_a fb_buf_a fb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the delay's input buffer
XPfb_buf fb_buf fb_buf_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loads the copy as the driver loads the buffer
XNfb_buf fb_buf fb_buf_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loads the copy as the driver loads the buffer
XPfb_lead_in fb_lead_in fb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the lead sample's clock gate
XPfb_lead_y fb_lead_y fb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the lead sample's clock gate
XNfb_lead_y fb_lead_y fb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the lead sample's clock gate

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
Cwref_buf_a ref_buf_a vssa 1f
Cwref_buf ref_buf vssa 1f
Cwfb_buf_a fb_buf_a vssa 1f
Cwfb_buf fb_buf vssa 1f
Cwfb_lead_in fb_lead_in vssa 1f
Cwfb_lead_y fb_lead_y vssa 1f
Cwref_slow ref_slow vssa 2f
Cwref_late_b ref_late_b vssa 1f
Cwref_late ref_late vssa 1f
Cwlate_in_p late_in_p vssa 1f
Cwlate_p_up late_p_up vssa 1f
Cwlate_p_dn late_p_dn vssa 1f
Cwlate_x late_x vssa 1f
Cwlate_n_both late_n_both vssa 1f
Cwlate_n_none late_n_none vssa 1f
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
Cwup_set up_set vssa 1f
Cwup_first_p up_first_p vssa 1f
Cwup_lag1 up_lag1 vssa 1f
Cwup_lag2 up_lag2 vssa 1f
Cwup_lag3 up_lag3 vssa 1f
Cwup_lag4 up_lag4 vssa 1f
Cwup_lag5 up_lag5 vssa 1f
Cwup_lag6 up_lag6 vssa 1f
Cwup_lag2_mid up_lag2_mid vssa 1f
Cwdn_set dn_set vssa 1f
Cwdn_first_p dn_first_p vssa 1f
Cwdn_lag1 dn_lag1 vssa 1f
Cwdn_lag2 dn_lag2 vssa 1f
Cwdn_lag3 dn_lag3 vssa 1f
Cwdn_lag4 dn_lag4 vssa 1f
Cwdn_lag5 dn_lag5 vssa 1f
Cwdn_lag6 dn_lag6 vssa 1f
Cwdn_lag2_mid dn_lag2_mid vssa 1f
.ends pfd
