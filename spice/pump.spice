* alsring charge pump
.subckt pump up upb dn dnb icp3 icp2 icp1 icp0 pump_en preset vpreset vctrl vc1 vdda vssa

* reference voltage
XRdivider_top vdda vref vssa sky130_fd_pr__res_high_po w=0.35 l=313 $ with Rdivider_bottom puts vref near vdda/4
XRdivider_bottom vref divider_foot vssa sky130_fd_pr__res_high_po w=0.35 l=99.4 $ length trimmed for Iunit 1.5625 uA
XNdivider_enable divider_foot pump_en vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop negligible, also carries the amplifier bias

* reference amplifier
XPamp_bias amp_bias amp_bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the 2 uA tail
XRamp_bias amp_bias divider_foot vssa sky130_fd_pr__res_high_po w=0.35 l=600 $ about 600 kohm for 2 uA
XPamp_tail amp_tail amp_bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the bias diode
XPamp_sense amp_mirror ref_sense amp_tail amp_tail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard threshold keeps the pair saturated
XPamp_ref ref_gate vref amp_tail amp_tail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard threshold keeps the pair saturated
XNamp_mirror amp_mirror amp_mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long load for gain
XNamp_load ref_gate amp_mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long load for gain
XPamp_off ref_gate pump_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, no current when enabled

* reference current, vref across four units of the filter's R2
XPref_pass ref_sense ref_gate vdda vdda sky130_fd_pr__pfet_01v8 w=28 l=1.5 nf=4 ad=5.075 as=5.075 pd=36.45 ps=36.45 $ four DAC units, Iref = 2 Iunit
XRref0 ref_sense ref_join1 vssa sky130_fd_pr__res_high_po w=1 l=106 $ R2's own unit, Icp*R2 holds over corners
XRref1 ref_join1 ref_join2 vssa sky130_fd_pr__res_high_po w=1 l=106 $ R2's own unit, Icp*R2 holds over corners
XRref2 ref_join2 ref_join3 vssa sky130_fd_pr__res_high_po w=1 l=106 $ R2's own unit, Icp*R2 holds over corners
XRref3 ref_join3 vssa vssa sky130_fd_pr__res_high_po w=1 l=106 $ R2's own unit, Icp*R2 holds over corners

* current DAC, (code+1) half units into the down bias
XPdac_fixed nbias ref_gate vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=1.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one DAC unit, Iunit/2, always on
XPdac0 dac_drain0 ref_gate vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=1.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one DAC unit
XPdac1 dac_drain1 ref_gate vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=1.5 nf=2 ad=3.045 as=3.045 pd=21.87 ps=21.87 $ two DAC units
XPdac2 dac_drain2 ref_gate vdda vdda sky130_fd_pr__pfet_01v8 w=28 l=1.5 nf=4 ad=5.075 as=5.075 pd=36.45 ps=36.45 $ four DAC units
XPdac3 dac_drain3 ref_gate vdda vdda sky130_fd_pr__pfet_01v8 w=56 l=1.5 nf=8 ad=9.135 as=9.135 pd=65.61 ps=65.61 $ eight DAC units
XNdac_switch0 dac_drain0 icp0 nbias vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, drop negligible
XNdac_switch1 dac_drain1 icp1 nbias vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, drop negligible
XNdac_switch2 dac_drain2 icp2 nbias vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, drop negligible
XNdac_switch3 dac_drain3 icp3 nbias vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, drop negligible

* down and up bias
XNbias nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=3 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ half of Ndn, takes the DAC current
XNfeed pbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=8.032 l=3 ad=2.3293 as=2.3293 pd=16.644 ps=16.644 $ quarter of Ndn, 0.4 % over to centre the match
XPbias pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ quarter of Pup

* output currents
* Longer devices match better at DC, but their channel charge loads the steering
* nodes and moves the locked offset at the window ends, so we stop at 3 um.
XPup up_steer pbias vdda vdda sky130_fd_pr__pfet_01v8 w=64 l=3 nf=4 ad=11.6 as=11.6 pd=81.45 ps=81.45 $ W/L 21 for low saturation voltage
XNdn dn_steer nbias vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=3 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ W/L 11 for low saturation voltage

* current steering
* At the end of a pulse the switches leave the up current flowing 26 to 40 ps after the
* down current, a gap that follows the detector's edge times, so three devices on vctrl
* take that charge back in different shares. Pup_take sits in its own n-well on vctrl and
* takes a nearly fixed charge, Pup_dummy adds a share that grows when hot, and Nup_give on
* upb returns a share that grows with the supply.
XPup_on vctrl upb up_steer vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small for low charge injection
XPup_idle idle up up_steer vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as Pup_on
XNdn_on vctrl dn dn_steer vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow for low charge injection
XNdn_idle idle dnb dn_steer vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as Ndn_on
XPup_take vctrl up vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.82 l=0.15 ad=0.2378 as=0.2378 pd=2.22 ps=2.22 $ well on vctrl, trimmed with the two below for the stop skew
XPup_dummy vctrl up vctrl vdda sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ hot share, sets 105 C against -20 C
XNup_give vctrl upb vctrl vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ supply share, sets 1.89 V against 1.71 V

* idle follower, two five-transistor amplifiers with complementary inputs
XNidle_tail ntail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=3 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ three quarters of Icp
XNidle_plus nload vctrl ntail vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low threshold for input range
XNidle_minus idle idle ntail vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low threshold for input range
XPidle_diode nload nload vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low threshold keeps the pair saturated
XPidle_load idle nload vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low threshold keeps the pair saturated
XPidle_tail ptail pbias vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=3 nf=3 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ three quarters of Icp
XPidle_plus pload vctrl ptail ptail sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low threshold for input range
XPidle_minus idle idle ptail ptail sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low threshold for input range
XNidle_diode pload pload vssa vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low threshold keeps the pair saturated
XNidle_load idle pload vssa vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low threshold keeps the pair saturated
XCidle idle vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF takes the steering steps

* preset switch to vc1, vctrl follows through R2
* vpreset comes from the ring's bias reference. The open switch has its gate at vssa and both
* sides above it, so it needs no park.
XNset_vc1 vc1 preset vpreset vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, about 200 ohm at mid-rail

* wiring
Cwvref vref vssa 2f $ local net
Cwdivider_foot divider_foot vssa 1f $ short local net
Cwamp_bias amp_bias vssa 1f $ short local net
Cwamp_tail amp_tail vssa 1f $ short local net
Cwamp_mirror amp_mirror vssa 1f $ short local net
Cwref_gate ref_gate vssa 5f $ runs along the DAC
Cwref_sense ref_sense vssa 2f $ local net
Cwref_join1 ref_join1 vssa 1f $ short local net
Cwref_join2 ref_join2 vssa 1f $ short local net
Cwref_join3 ref_join3 vssa 1f $ short local net
Cwdac_drain0 dac_drain0 vssa 1f $ short local net
Cwdac_drain1 dac_drain1 vssa 1f $ short local net
Cwdac_drain2 dac_drain2 vssa 1f $ short local net
Cwdac_drain3 dac_drain3 vssa 1f $ short local net
Cwnbias nbias vssa 5f $ runs to the outputs and follower
Cwpbias pbias vssa 5f $ runs to the outputs and follower
Cwup_steer up_steer vssa 2f $ local net
Cwdn_steer dn_steer vssa 2f $ local net
Cwntail ntail vssa 1f $ short local net
Cwnload nload vssa 1f $ short local net
Cwptail ptail vssa 1f $ short local net
Cwpload pload vssa 1f $ short local net
Cwidle idle vssa 5f $ crosses the block
Cwvctrl vctrl vssa 5f $ crosses the block
Cwtake_well vctrl vssa 1f $ Pup_take's own n-well against the substrate
Cwvc1 vc1 vssa 5f $ crosses the block
Cwvpreset vpreset vssa 2f $ local net, the run from the ring is the top level's
.ends pump
