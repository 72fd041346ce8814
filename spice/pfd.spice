* alsring phase-frequency detector
.subckt pfd refclk fb up upb dn dnb inphase vdda vssa

* input buffers, same load on refclk and fb
XPrefclk_in refclk_b refclk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the refin driver
XNrefclk_in refclk_b refclk vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the refin driver
XPrefclk_flop refclk_flop refclk_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both clock gates of the flop
XNrefclk_flop refclk_flop refclk_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both clock gates of the flop
XPrefclk_side refclk_side refclk_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lock detector clock and delay
XNrefclk_side refclk_side refclk_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lock detector clock and delay
XPfb_in fb_b fb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same input load as refclk
XNfb_in fb_b fb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same input load as refclk
XPfb_flop fb_flop fb_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both clock gates of the flop
XNfb_flop fb_flop fb_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both clock gates of the flop
XPfb_side fb_side fb_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the refclk side branch
XNfb_side fb_side fb_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches the refclk side branch

* up flop, armed while its clock is low
XPup_arm_reset up_arm_p rst_flop vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arming has a whole half cycle
XPup_arm_clock up_arm refclk_flop up_arm_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arming has a whole half cycle
XPup_arm_hold up_arm up_arm_b up_arm_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the armed state, minimum size
XNup_arm_reset up_arm rst_flop vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ disarms quickly within the reset pulse
XNup_arm_clock up_arm refclk_flop up_arm_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps it disarmed while the clock is high
XNup_arm_hold up_arm_n up_arm_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps it disarmed while the clock is high
XPup_arm_feedback up_arm_b up_arm vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback only, minimum size
XNup_arm_feedback up_arm_b up_arm vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback only, minimum size
* up state, set by the clock edge while armed
XNup_set_arm up_state_b up_arm up_state_b_n vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ short clock to output delay
XNup_set_clock up_state_b_n refclk_flop vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ short clock to output delay
XNup_set_hold up_state_b_n up_state vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the state after the clock falls
XPup_set_reset up_state_b up_arm vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clears the state within the reset pulse
XPup_set_clock up_state_b refclk_flop up_state_b_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the idle state, minimum size
XPup_set_hold up_state_b_p up_state vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the idle state, minimum size
XPup_state up_state up_state_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feeds the holding pair only
XNup_state up_state up_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feeds the holding pair only
* up drivers
* Delaying the set edge takes gate delay off the pulse width, which offsets
* the gate delay in the reset path at the slow corner.
XPup_late1 up_late1 up_state_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set edge delay, first stage
XNup_late1 up_late1 up_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set edge delay, first stage
XPup_late2 up_late2 up_late1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set edge delay, second stage
XNup_late2 up_late2 up_late1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set edge delay, second stage
XPup_cut_reset up_cut_p1 rst vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series three, rising edge of the output
XPup_cut_state up_cut_p2 up_state_b up_cut_p1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series three, rising edge of the output
XPup_cut_late up_cut up_late2 up_cut_p2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series three, rising edge of the output
XNup_cut_reset up_cut rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends the output pulse
XNup_cut_state up_cut up_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the output low once the flop clears
XNup_cut_late up_cut up_late2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ idle level only, minimum size
XPup_true up_true up_cut vdda vdda sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ matched to the pass gate at the pump
XNup_true up_true up_cut vssa vssa sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 $ matched to the pass gate at the pump
XNup_comp up_comp vdda up_cut vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stands in for the true side's extra stage
XPup_comp up_comp vssa up_cut vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stands in for the true side's extra stage
XPup_drive up up_true vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one pump switch gate
XNup_drive up up_true vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one pump switch gate
XPupb_drive upb up_comp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one pump switch gate
XNupb_drive upb up_comp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one pump switch gate
XPup_tap up_tap up_state_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy for the lock detector
XNup_tap up_tap up_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy for the lock detector

* dn flop, armed while its clock is low
XPdn_arm_reset dn_arm_p rst_flop vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arming has a whole half cycle
XPdn_arm_clock dn_arm fb_flop dn_arm_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arming has a whole half cycle
XPdn_arm_hold dn_arm dn_arm_b dn_arm_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the armed state, minimum size
XNdn_arm_reset dn_arm rst_flop vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ disarms quickly within the reset pulse
XNdn_arm_clock dn_arm fb_flop dn_arm_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps it disarmed while the clock is high
XNdn_arm_hold dn_arm_n dn_arm_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps it disarmed while the clock is high
XPdn_arm_feedback dn_arm_b dn_arm vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback only, minimum size
XNdn_arm_feedback dn_arm_b dn_arm vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback only, minimum size
* dn state, set by the clock edge while armed
XNdn_set_arm dn_state_b dn_arm dn_state_b_n vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ short clock to output delay
XNdn_set_clock dn_state_b_n fb_flop vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ short clock to output delay
XNdn_set_hold dn_state_b_n dn_state vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the state after the clock falls
XPdn_set_reset dn_state_b dn_arm vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clears the state within the reset pulse
XPdn_set_clock dn_state_b fb_flop dn_state_b_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the idle state, minimum size
XPdn_set_hold dn_state_b_p dn_state vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the idle state, minimum size
XPdn_state dn_state dn_state_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feeds the holding pair only
XNdn_state dn_state dn_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feeds the holding pair only
* dn drivers
* Delaying the set edge takes gate delay off the pulse width, which offsets
* the gate delay in the reset path at the slow corner.
XPdn_late1 dn_late1 dn_state_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set edge delay, first stage
XNdn_late1 dn_late1 dn_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set edge delay, first stage
XPdn_late2 dn_late2 dn_late1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set edge delay, second stage
XNdn_late2 dn_late2 dn_late1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set edge delay, second stage
XPdn_cut_reset dn_cut_p1 rst vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series three, rising edge of the output
XPdn_cut_state dn_cut_p2 dn_state_b dn_cut_p1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series three, rising edge of the output
XPdn_cut_late dn_cut dn_late2 dn_cut_p2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series three, rising edge of the output
XNdn_cut_reset dn_cut rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends the output pulse
XNdn_cut_state dn_cut dn_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the output low once the flop clears
XNdn_cut_late dn_cut dn_late2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ idle level only, minimum size
XPdn_true dn_true dn_cut vdda vdda sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ matched to the pass gate at the pump
XNdn_true dn_true dn_cut vssa vssa sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 $ matched to the pass gate at the pump
XNdn_comp dn_comp vdda dn_cut vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stands in for the true side's extra stage
XPdn_comp dn_comp vssa dn_cut vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stands in for the true side's extra stage
XPdn_drive dn dn_true vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one pump switch gate
XNdn_drive dn dn_true vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one pump switch gate
XPdnb_drive dnb dn_comp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one pump switch gate
XNdnb_drive dnb dn_comp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one pump switch gate
XPdn_tap dn_tap dn_state_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy for the lock detector
XNdn_tap dn_tap dn_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy for the lock detector

* reset when both are set
XPboth_set_up both_set_mid up_state_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, fast rising edge
XPboth_set_dn both_set dn_state_b both_set_mid vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, fast rising edge
XNboth_set_up both_set up_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ falling edge only releases the reset
XNboth_set_dn both_set dn_state_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ falling edge only releases the reset
* We time the reset with a copy of the bias current rather than with gate
* delays, so the overlap follows the current instead of the process.
XPrst_ramp rst_ramp both_set vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, recharges the ramp after the reset
XNrst_ramp_source0 rst_ramp vbn rst_ramp_source vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy of the bias diode
XNrst_ramp_source1 rst_ramp vbn rst_ramp_source vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy of the bias diode
XNrst_ramp_source2 rst_ramp vbn rst_ramp_source vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy of the bias diode
XNrst_ramp_source3 rst_ramp vbn rst_ramp_source vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy of the bias diode
XNrst_ramp_source4 rst_ramp vbn rst_ramp_source vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy of the bias diode
XNrst_ramp_source5 rst_ramp vbn rst_ramp_source vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy of the bias diode
XNrst_ramp_source6 rst_ramp vbn rst_ramp_source vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy of the bias diode
XNrst_ramp_source7 rst_ramp vbn rst_ramp_source vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy of the bias diode
XNrst_ramp_source8 rst_ramp vbn rst_ramp_source vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy of the bias diode
XNrst_ramp_source9 rst_ramp vbn rst_ramp_source vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy of the bias diode
XNrst_ramp_switch rst_ramp_source both_set vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ below the sources, low drop at full current
XPrst rst rst_ramp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong nmos puts the threshold low on the ramp
XNrst rst rst_ramp vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong nmos puts the threshold low on the ramp
XPrst_b rst_b rst vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flop reset is not timing critical
XNrst_b rst_b rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ flop reset is not timing critical
XPrst_flop rst_flop rst_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both flop reset inputs
XNrst_flop rst_flop rst_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both flop reset inputs

* bias current, proportional to absolute temperature
XNptat_diode ptat_n ptat_n vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion at 1.5 uA
XNptat_wide0 ptat_p ptat_n ptat_r vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units give the ln 8 offset
XNptat_wide1 ptat_p ptat_n ptat_r vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units give the ln 8 offset
XNptat_wide2 ptat_p ptat_n ptat_r vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units give the ln 8 offset
XNptat_wide3 ptat_p ptat_n ptat_r vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units give the ln 8 offset
XNptat_wide4 ptat_p ptat_n ptat_r vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units give the ln 8 offset
XNptat_wide5 ptat_p ptat_n ptat_r vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units give the ln 8 offset
XNptat_wide6 ptat_p ptat_n ptat_r vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units give the ln 8 offset
XNptat_wide7 ptat_p ptat_n ptat_r vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units give the ln 8 offset
XRptat ptat_r vssa vssa sky130_fd_pr__res_high_po w=1 l=150 $ about 50 kohm for 1.5 uA
XPptat_mirror ptat_n ptat_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long channel for mirror accuracy
XPptat_diode ptat_p ptat_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long channel for mirror accuracy
* start-up
XPstart_pull0 start_p1 vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of three, well under the bias current
XPstart_pull1 start_p2 vssa start_p1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of three, well under the bias current
XPstart_pull2 start vssa start_p2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of three, well under the bias current
XNstart_sense start ptat_n vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the bias current pulls start low
XNstart_kick ptat_p start vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the mirror on from zero current
* gate bias for the timed stages
XPvbn_copy0 vbn ptat_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy of the bias current
XPvbn_copy1 vbn ptat_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy of the bias current
XPvbn_copy2 vbn ptat_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy of the bias current
XPvbn_copy3 vbn ptat_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy of the bias current
XPvbn_copy4 vbn ptat_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy of the bias current
XPvbn_copy5 vbn ptat_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy of the bias current
XNvbn_diode vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit as the timed sources
XNvbn_hold vssa vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gate capacitor against coupling from the ramps

* lock detector
* We sample the window in which exactly one of up and dn is set, which is
* the phase error itself. Up or dn would also hold through the reset and its
* tail, which cut the threshold to 1.3 ns at ss. The second flop catches fb
* leading by more than 2 ns, where the window has closed before the sample.
XPneither_up neither_mid up_tap vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the nmos width
XPneither_dn neither dn_tap neither_mid vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the nmos width
XNneither_up neither up_tap vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, not timing critical
XNneither_dn neither dn_tap vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, not timing critical
XPwindow_up window_mid up_tap vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series with the neither pmos
XPwindow_dn window_mid dn_tap vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series with the neither pmos
XPwindow_neither window neither window_mid vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series with the tap pmos pair
XNwindow_up window up_tap window_both vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the minimum width
XNwindow_dn window_both dn_tap vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the minimum width
XNwindow_neither window neither vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, not timing critical
* 2 ns delays of rising edges, ramps discharged by the bias current
XPrefclk_late_ramp refclk_late_ramp refclk_side vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recharges within a nanosecond
XNrefclk_late_source refclk_late_ramp vbn refclk_late_source vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy of the bias diode
XNrefclk_late_switch refclk_late_source refclk_side vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ below the source, no charge sharing
XNrefclk_late_cap vssa refclk_late_ramp vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ gate capacitor sets 2 ns with the current
XPrefclk_late_b refclk_late_b refclk_late_ramp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the slow ramp
XNrefclk_late_b refclk_late_b refclk_late_ramp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the slow ramp
XPrefclk_late_buffer refclk_late_buffer refclk_late_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the edge, minimum size
XNrefclk_late_buffer refclk_late_buffer refclk_late_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the edge, minimum size
XPrefclk_late refclk_late refclk_late_buffer vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the edge, minimum size
XNrefclk_late refclk_late refclk_late_buffer vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the edge, minimum size
XPdn_late_ramp dn_late_ramp dn_tap vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recharges within a nanosecond
XNdn_late_source dn_late_ramp vbn dn_late_source vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy of the bias diode
XNdn_late_switch dn_late_source dn_tap vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ below the source, no charge sharing
XNdn_late_cap vssa dn_late_ramp vssa vssa sky130_fd_pr__nfet_01v8 w=1.15 l=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ gate capacitor sets 2 ns with the current
XPdn_late_b dn_late_b dn_late_ramp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the slow ramp
XNdn_late_b dn_late_b dn_late_ramp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the slow ramp
XPdn_late_buffer dn_late_buffer dn_late_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the edge, minimum size
XNdn_late_buffer dn_late_buffer dn_late_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the edge, minimum size
XPdn_late dn_late dn_late_buffer vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the edge, minimum size
XNdn_late dn_late dn_late_buffer vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the edge, minimum size
* refclk for the lead sample, as late as the dn copy's own start
XPrefclk_match_b refclk_match_b refclk_side vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copies the dn flop's clock to tap delay
XNrefclk_match_b refclk_match_b refclk_side vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copies the dn flop's clock to tap delay
XPrefclk_match refclk_match refclk_match_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copies the dn flop's clock to tap delay
XNrefclk_match refclk_match refclk_match_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copies the dn flop's clock to tap delay
* late sample, static master-slave flop
XPlate_clock late_clock_b refclk_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static flop
XNlate_clock late_clock_b refclk_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XNlate_master_in late_master late_clock_b window vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XPlate_master_in late_master refclk_late window vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XPlate_master_b late_master_b late_master vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static flop
XNlate_master_b late_master_b late_master vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XPlate_master_fb late_master_fb late_master_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static flop
XNlate_master_fb late_master_fb late_master_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XNlate_master_hold late_master refclk_late late_master_fb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XPlate_master_hold late_master late_clock_b late_master_fb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XNlate_slave_in late_slave refclk_late late_master_b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XPlate_slave_in late_slave late_clock_b late_master_b vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XPlate_q late_q late_slave vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static flop
XNlate_q late_q late_slave vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XPlate_slave_fb late_slave_fb late_q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static flop
XNlate_slave_fb late_slave_fb late_q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XNlate_slave_hold late_slave late_clock_b late_slave_fb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XPlate_slave_hold late_slave refclk_late late_slave_fb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
* lead sample, static master-slave flop
XPlead_clock lead_clock_b refclk_match vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static flop
XNlead_clock lead_clock_b refclk_match vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XNlead_master_in lead_master lead_clock_b dn_late vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XPlead_master_in lead_master refclk_match dn_late vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XPlead_master_b lead_master_b lead_master vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static flop
XNlead_master_b lead_master_b lead_master vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XPlead_master_fb lead_master_fb lead_master_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static flop
XNlead_master_fb lead_master_fb lead_master_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XNlead_master_hold lead_master refclk_match lead_master_fb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XPlead_master_hold lead_master lead_clock_b lead_master_fb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XNlead_slave_in lead_slave refclk_match lead_master_b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XPlead_slave_in lead_slave lead_clock_b lead_master_b vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XPlead_q lead_q lead_slave vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static flop
XNlead_q lead_q lead_slave vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XPlead_slave_fb lead_slave_fb lead_q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static flop
XNlead_slave_fb lead_slave_fb lead_q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XNlead_slave_hold lead_slave lead_clock_b lead_slave_fb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
XPlead_slave_hold lead_slave refclk_match lead_slave_fb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static flop
* inphase when neither sample is set
XPinphase_late inphase_mid late_q vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the nmos width
XPinphase_lead inphase lead_q inphase_mid vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the nmos width
XNinphase_late inphase late_q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static level
XNinphase_lead inphase lead_q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static level

* wiring
Cwrefclk_b refclk_b vssa 1f
Cwrefclk_flop refclk_flop vssa 1f
Cwrefclk_side refclk_side vssa 2f
Cwfb_b fb_b vssa 1f
Cwfb_flop fb_flop vssa 1f
Cwfb_side fb_side vssa 1f
Cwup_arm_p up_arm_p vssa 0.5f
Cwup_arm up_arm vssa 1f
Cwup_arm_n up_arm_n vssa 0.5f
Cwup_arm_b up_arm_b vssa 1f
Cwup_state_b up_state_b vssa 1f
Cwup_state_b_n up_state_b_n vssa 0.5f
Cwup_state_b_p up_state_b_p vssa 0.5f
Cwup_state up_state vssa 1f
Cwup_late1 up_late1 vssa 1f
Cwup_late2 up_late2 vssa 1f
Cwup_cut_p1 up_cut_p1 vssa 0.5f
Cwup_cut_p2 up_cut_p2 vssa 0.5f
Cwup_cut up_cut vssa 1f
Cwup_true up_true vssa 1f
Cwup_comp up_comp vssa 1f
Cwup up vssa 2f
Cwupb upb vssa 2f
Cwup_tap up_tap vssa 1f
Cwdn_arm_p dn_arm_p vssa 0.5f
Cwdn_arm dn_arm vssa 1f
Cwdn_arm_n dn_arm_n vssa 0.5f
Cwdn_arm_b dn_arm_b vssa 1f
Cwdn_state_b dn_state_b vssa 1f
Cwdn_state_b_n dn_state_b_n vssa 0.5f
Cwdn_state_b_p dn_state_b_p vssa 0.5f
Cwdn_state dn_state vssa 1f
Cwdn_late1 dn_late1 vssa 1f
Cwdn_late2 dn_late2 vssa 1f
Cwdn_cut_p1 dn_cut_p1 vssa 0.5f
Cwdn_cut_p2 dn_cut_p2 vssa 0.5f
Cwdn_cut dn_cut vssa 1f
Cwdn_true dn_true vssa 1f
Cwdn_comp dn_comp vssa 1f
Cwdn dn vssa 2f
Cwdnb dnb vssa 2f
Cwdn_tap dn_tap vssa 1f
Cwboth_set_mid both_set_mid vssa 0.5f
Cwboth_set both_set vssa 1f
Cwrst_ramp rst_ramp vssa 1f
Cwrst_ramp_source rst_ramp_source vssa 1f
Cwrst rst vssa 2f
Cwrst_b rst_b vssa 1f
Cwrst_flop rst_flop vssa 2f
Cwptat_n ptat_n vssa 2f
Cwptat_p ptat_p vssa 2f
Cwptat_r ptat_r vssa 1f
Cwstart_p1 start_p1 vssa 0.5f
Cwstart_p2 start_p2 vssa 0.5f
Cwstart start vssa 1f
Cwvbn vbn vssa 2f
Cwneither_mid neither_mid vssa 0.5f
Cwneither neither vssa 1f
Cwwindow_mid window_mid vssa 0.5f
Cwwindow window vssa 1f
Cwwindow_both window_both vssa 0.5f
Cwrefclk_late_ramp refclk_late_ramp vssa 1f
Cwrefclk_late_source refclk_late_source vssa 1f
Cwrefclk_late_b refclk_late_b vssa 1f
Cwrefclk_late_buffer refclk_late_buffer vssa 1f
Cwrefclk_late refclk_late vssa 1f
Cwdn_late_ramp dn_late_ramp vssa 1f
Cwdn_late_source dn_late_source vssa 1f
Cwdn_late_b dn_late_b vssa 1f
Cwdn_late_buffer dn_late_buffer vssa 1f
Cwdn_late dn_late vssa 1f
Cwrefclk_match_b refclk_match_b vssa 1f
Cwrefclk_match refclk_match vssa 1f
Cwlate_clock_b late_clock_b vssa 1f
Cwlate_master late_master vssa 1f
Cwlate_master_b late_master_b vssa 1f
Cwlate_master_fb late_master_fb vssa 1f
Cwlate_slave late_slave vssa 1f
Cwlate_q late_q vssa 1f
Cwlate_slave_fb late_slave_fb vssa 1f
Cwlead_clock_b lead_clock_b vssa 1f
Cwlead_master lead_master vssa 1f
Cwlead_master_b lead_master_b vssa 1f
Cwlead_master_fb lead_master_fb vssa 1f
Cwlead_slave lead_slave vssa 1f
Cwlead_q lead_q vssa 1f
Cwlead_slave_fb lead_slave_fb vssa 1f
Cwinphase_mid inphase_mid vssa 0.5f
Cwinphase inphase vssa 2f
.ends pfd
