* alsring ring oscillator
.subckt vco vtune band3 band2 band1 band0 preset outp3 outp2 outp1 outp0 outn3 outn2 outn1 outn0 vpreset vdda vssa
* vtune and a reference that does not follow vdda set a current into a load copy, and the amplifier
* matches the replica cell to it

* stage 0, inputs crossed from stage 3
Xinput0p outn0 outn3 tail0 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for speed, 0.3 um against flicker
Xinput0n outp0 outp3 tail0 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for speed, 0.3 um against flicker
Xtail0 tail0 tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=224 l=1 ad=64.96 as=64.96 pd=448.6 ps=448.6 $ long to match the replica, wide for room above Vdsat
Xdiode0p outp0 outp0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=25.2 l=0.35 ad=7.308 as=7.308 pd=50.98 ps=50.98 $ narrow, as the loads are most of the tap's own capacitance
Xdiode0n outn0 outn0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=25.2 l=0.35 ad=7.308 as=7.308 pd=50.98 ps=50.98 $ narrow, as the loads are most of the tap's own capacitance
Xcross0p outp0 outn0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10.08 l=0.35 ad=2.923 as=2.923 pd=20.74 ps=20.74 $ 0.4 of the diode, sharp edges without hysteresis
Xcross0n outn0 outp0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10.08 l=0.35 ad=2.923 as=2.923 pd=20.74 ps=20.74 $ 0.4 of the diode, sharp edges without hysteresis

* stage 1
Xinput1p outn1 outp0 tail1 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for speed, 0.3 um against flicker
Xinput1n outp1 outn0 tail1 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for speed, 0.3 um against flicker
Xtail1 tail1 tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=224 l=1 ad=64.96 as=64.96 pd=448.6 ps=448.6 $ long to match the replica, wide for room above Vdsat
Xdiode1p outp1 outp1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=25.2 l=0.35 ad=7.308 as=7.308 pd=50.98 ps=50.98 $ narrow, as the loads are most of the tap's own capacitance
Xdiode1n outn1 outn1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=25.2 l=0.35 ad=7.308 as=7.308 pd=50.98 ps=50.98 $ narrow, as the loads are most of the tap's own capacitance
Xcross1p outp1 outn1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10.08 l=0.35 ad=2.923 as=2.923 pd=20.74 ps=20.74 $ 0.4 of the diode, sharp edges without hysteresis
Xcross1n outn1 outp1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10.08 l=0.35 ad=2.923 as=2.923 pd=20.74 ps=20.74 $ 0.4 of the diode, sharp edges without hysteresis

* stage 2
Xinput2p outn2 outp1 tail2 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for speed, 0.3 um against flicker
Xinput2n outp2 outn1 tail2 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for speed, 0.3 um against flicker
Xtail2 tail2 tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=224 l=1 ad=64.96 as=64.96 pd=448.6 ps=448.6 $ long to match the replica, wide for room above Vdsat
Xdiode2p outp2 outp2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=25.2 l=0.35 ad=7.308 as=7.308 pd=50.98 ps=50.98 $ narrow, as the loads are most of the tap's own capacitance
Xdiode2n outn2 outn2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=25.2 l=0.35 ad=7.308 as=7.308 pd=50.98 ps=50.98 $ narrow, as the loads are most of the tap's own capacitance
Xcross2p outp2 outn2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10.08 l=0.35 ad=2.923 as=2.923 pd=20.74 ps=20.74 $ 0.4 of the diode, sharp edges without hysteresis
Xcross2n outn2 outp2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10.08 l=0.35 ad=2.923 as=2.923 pd=20.74 ps=20.74 $ 0.4 of the diode, sharp edges without hysteresis

* stage 3
Xinput3p outn3 outp2 tail3 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for speed, 0.3 um against flicker
Xinput3n outp3 outn2 tail3 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for speed, 0.3 um against flicker
Xtail3 tail3 tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=224 l=1 ad=64.96 as=64.96 pd=448.6 ps=448.6 $ long to match the replica, wide for room above Vdsat
Xdiode3p outp3 outp3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=25.2 l=0.35 ad=7.308 as=7.308 pd=50.98 ps=50.98 $ narrow, as the loads are most of the tap's own capacitance
Xdiode3n outn3 outn3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=25.2 l=0.35 ad=7.308 as=7.308 pd=50.98 ps=50.98 $ narrow, as the loads are most of the tap's own capacitance
Xcross3p outp3 outn3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10.08 l=0.35 ad=2.923 as=2.923 pd=20.74 ps=20.74 $ 0.4 of the diode, sharp edges without hysteresis
Xcross3n outn3 outp3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10.08 l=0.35 ad=2.923 as=2.923 pd=20.74 ps=20.74 $ 0.4 of the diode, sharp edges without hysteresis

* While a bit is off, a small PMOS across each capacitor ties its plate to the tap, so the plate
* has a DC level. Left floating, the plate sat near ground, the tap swing pulled it below vssa
* through the off switch, and it charged up over microseconds, so the ring sped up at fixed vtune.

* band bit 0, one unit on each tap
Xcap0p0 outp0 plate0p0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=4.81 $ one 29 fF unit
Xswitch0p0 plate0p0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um a unit, RC near 20 ps
Xhold0p0 plate0p0 band0 outp0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap0n0 outn0 plate0n0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=4.81 $ one 29 fF unit
Xswitch0n0 plate0n0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um a unit, RC near 20 ps
Xhold0n0 plate0n0 band0 outn0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap0p1 outp1 plate0p1 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=4.81 $ one 29 fF unit
Xswitch0p1 plate0p1 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um a unit, RC near 20 ps
Xhold0p1 plate0p1 band0 outp1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap0n1 outn1 plate0n1 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=4.81 $ one 29 fF unit
Xswitch0n1 plate0n1 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um a unit, RC near 20 ps
Xhold0n1 plate0n1 band0 outn1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap0p2 outp2 plate0p2 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=4.81 $ one 29 fF unit
Xswitch0p2 plate0p2 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um a unit, RC near 20 ps
Xhold0p2 plate0p2 band0 outp2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap0n2 outn2 plate0n2 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=4.81 $ one 29 fF unit
Xswitch0n2 plate0n2 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um a unit, RC near 20 ps
Xhold0n2 plate0n2 band0 outn2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap0p3 outp3 plate0p3 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=4.81 $ one 29 fF unit
Xswitch0p3 plate0p3 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um a unit, RC near 20 ps
Xhold0p3 plate0p3 band0 outp3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap0n3 outn3 plate0n3 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=4.81 $ one 29 fF unit
Xswitch0n3 plate0n3 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um a unit, RC near 20 ps
Xhold0n3 plate0n3 band0 outn3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap

* band bit 1, two units on each tap
Xcap1p0 outp0 plate1p0 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=4.81 $ two 29 fF units
Xswitch1p0 plate1p0 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um a unit, RC near 20 ps
Xhold1p0 plate1p0 band1 outp0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap1n0 outn0 plate1n0 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=4.81 $ two 29 fF units
Xswitch1n0 plate1n0 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um a unit, RC near 20 ps
Xhold1n0 plate1n0 band1 outn0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap1p1 outp1 plate1p1 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=4.81 $ two 29 fF units
Xswitch1p1 plate1p1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um a unit, RC near 20 ps
Xhold1p1 plate1p1 band1 outp1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap1n1 outn1 plate1n1 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=4.81 $ two 29 fF units
Xswitch1n1 plate1n1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um a unit, RC near 20 ps
Xhold1n1 plate1n1 band1 outn1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap1p2 outp2 plate1p2 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=4.81 $ two 29 fF units
Xswitch1p2 plate1p2 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um a unit, RC near 20 ps
Xhold1p2 plate1p2 band1 outp2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap1n2 outn2 plate1n2 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=4.81 $ two 29 fF units
Xswitch1n2 plate1n2 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um a unit, RC near 20 ps
Xhold1n2 plate1n2 band1 outn2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap1p3 outp3 plate1p3 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=4.81 $ two 29 fF units
Xswitch1p3 plate1p3 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um a unit, RC near 20 ps
Xhold1p3 plate1p3 band1 outp3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap1n3 outn3 plate1n3 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=4.81 $ two 29 fF units
Xswitch1n3 plate1n3 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um a unit, RC near 20 ps
Xhold1n3 plate1n3 band1 outn3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap

* band bit 2, four units on each tap
Xcap2p0 outp0 plate2p0 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=9.89 $ four 29 fF units
Xswitch2p0 plate2p0 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 um a unit, RC near 20 ps
Xhold2p0 plate2p0 band2 outp0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap2n0 outn0 plate2n0 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=9.89 $ four 29 fF units
Xswitch2n0 plate2n0 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 um a unit, RC near 20 ps
Xhold2n0 plate2n0 band2 outn0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap2p1 outp1 plate2p1 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=9.89 $ four 29 fF units
Xswitch2p1 plate2p1 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 um a unit, RC near 20 ps
Xhold2p1 plate2p1 band2 outp1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap2n1 outn1 plate2n1 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=9.89 $ four 29 fF units
Xswitch2n1 plate2n1 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 um a unit, RC near 20 ps
Xhold2n1 plate2n1 band2 outn1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap2p2 outp2 plate2p2 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=9.89 $ four 29 fF units
Xswitch2p2 plate2p2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 um a unit, RC near 20 ps
Xhold2p2 plate2p2 band2 outp2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap2n2 outn2 plate2n2 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=9.89 $ four 29 fF units
Xswitch2n2 plate2n2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 um a unit, RC near 20 ps
Xhold2n2 plate2n2 band2 outn2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap2p3 outp3 plate2p3 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=9.89 $ four 29 fF units
Xswitch2p3 plate2p3 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 um a unit, RC near 20 ps
Xhold2p3 plate2p3 band2 outp3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap2n3 outn3 plate2n3 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=9.89 $ four 29 fF units
Xswitch2n3 plate2n3 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 um a unit, RC near 20 ps
Xhold2n3 plate2n3 band2 outn3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap

* band bit 3, eight units on each tap
Xcap3p0 outp0 plate3p0 sky130_fd_pr__cap_mim_m3_1 w=19.97 l=5.65 $ eight 29 fF units
Xswitch3p0 plate3p0 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.75 um a unit, RC near 20 ps
Xhold3p0 plate3p0 band3 outp0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap3n0 outn0 plate3n0 sky130_fd_pr__cap_mim_m3_1 w=19.97 l=5.65 $ eight 29 fF units
Xswitch3n0 plate3n0 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.75 um a unit, RC near 20 ps
Xhold3n0 plate3n0 band3 outn0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap3p1 outp1 plate3p1 sky130_fd_pr__cap_mim_m3_1 w=19.97 l=5.65 $ eight 29 fF units
Xswitch3p1 plate3p1 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.75 um a unit, RC near 20 ps
Xhold3p1 plate3p1 band3 outp1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap3n1 outn1 plate3n1 sky130_fd_pr__cap_mim_m3_1 w=19.97 l=5.65 $ eight 29 fF units
Xswitch3n1 plate3n1 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.75 um a unit, RC near 20 ps
Xhold3n1 plate3n1 band3 outn1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap3p2 outp2 plate3p2 sky130_fd_pr__cap_mim_m3_1 w=19.97 l=5.65 $ eight 29 fF units
Xswitch3p2 plate3p2 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.75 um a unit, RC near 20 ps
Xhold3p2 plate3p2 band3 outp2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap3n2 outn2 plate3n2 sky130_fd_pr__cap_mim_m3_1 w=19.97 l=5.65 $ eight 29 fF units
Xswitch3n2 plate3n2 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.75 um a unit, RC near 20 ps
Xhold3n2 plate3n2 band3 outn2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap3p3 outp3 plate3p3 sky130_fd_pr__cap_mim_m3_1 w=19.97 l=5.65 $ eight 29 fF units
Xswitch3p3 plate3p3 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.75 um a unit, RC near 20 ps
Xhold3p3 plate3p3 band3 outp3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap3n3 outn3 plate3n3 sky130_fd_pr__cap_mim_m3_1 w=19.97 l=5.65 $ eight 29 fF units
Xswitch3n3 plate3n3 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.75 um a unit, RC near 20 ps
Xhold3n3 plate3n3 band3 outn3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap

* reference current
* The wide device is lvt and the diode is not, so the resistor carries their threshold difference as
* well as the usual PTAT term. At a 1.24 ratio the threshold term wins and the current falls by about
* 4.5% from -20 to 105 C. That offsets part of the drawn ring's own rise with temperature at ss, for a
* little more fall at ff, where the ring slows when hot, and splits the drift margin between them.
Xrefmirror refdiode refgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
Xrefgate refgate refgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
Xrefdiode refdiode refdiode vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xrefwide refgate refdiode refsource vssa sky130_fd_pr__nfet_01v8_lvt w=29.75 l=4 ad=8.628 as=8.628 pd=60.08 ps=60.08
Xrefres refsource vssa vssa sky130_fd_pr__res_high_po w=3 l=12.6 $ about 1.5 kohm, 78 uA at tt

* start-up
* The reference also has a state with no current. Until refdiode rises, the sense device is off and
* the kick device pulls refgate down, which turns the PMOS pair on.
Xstartload startsense vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstartsense startsense refdiode vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstartkick refgate startsense refdiode vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tuning current into the load copy
Xcopyres vdda copytop vssa sky130_fd_pr__res_high_po w=4 l=1.8 $ about 0.25 kohm, as much drop as the follower's room allows at ss
Xcopy copy copy copytop vdda sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ twice the first copy, as the replica
Xfollower copy vtune sense vssa sky130_fd_pr__nfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ twice the first follower, as the copy
Xslope sense vssa vssa sky130_fd_pr__res_high_po w=2 l=6.5 $ about 1.15 kohm sets the tuning slope
Xfloor copy floorgate vssa vssa sky130_fd_pr__nfet_01v8 w=216 l=12 ad=62.64 as=62.64 pd=432.58 ps=432.58 $ 9 reference currents, the minimum current, long for a low gm

* filtered floor
* The floor current carries no vtune, so its gate can be filtered below the loop's band without
* touching the loop. The filter hangs on a diode branch of its own, because its capacitor on refdiode
* would slow the reference's start. While preset is high the bypass shorts the resistor, so the floor
* follows the reference within the logic's bias wait.
Xfloormirror floordiode refgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ one reference current, enough to charge the filter inside the bias wait
Xfloordiode floordiode floordiode vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ Xfloor is 4.5 of these
Xfloorres0 floordiode floorjoin1 vssa sky130_fd_pr__res_high_po w=0.35 l=124 $ four in series, about 500 kohm, corner near 14 kHz
Xfloorres1 floorjoin1 floorjoin2 vssa sky130_fd_pr__res_high_po w=0.35 l=124 $ four in series, about 500 kohm, corner near 14 kHz
Xfloorres2 floorjoin2 floorjoin3 vssa sky130_fd_pr__res_high_po w=0.35 l=124 $ four in series, about 500 kohm, corner near 14 kHz
Xfloorres3 floorjoin3 floorgate vssa sky130_fd_pr__res_high_po w=0.35 l=124 $ four in series, about 500 kohm, corner near 14 kHz
Xfloorcap0 floorgate vssa sky130_fd_pr__cap_mim_m3_1 w=48 l=48 $ 4.6 pF, about 25 pF with the Xfloor gate, corner 13.6 to 19 kHz
* The bypass is a PMOS, because the floor diode sits near 1 V and an NMOS with its source there
* hardly turns on at ss and -20 C.
Xpresetinvp presetb preset vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static input
Xpresetinvn presetb preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static input
Xfloorbypass floordiode presetb floorgate vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 1.4 kohm at ss and -20 C, its charge on release moves floorgate by about 0.3 mV

* preset voltage
* Two halves of the follower and its slope resistor, each fed about the current that half the
* follower carries at the window's middle, so vpreset follows the follower's own threshold and resistor over
* process and temperature and does not move with vdda. The foot switch takes the branch's current
* away in lock, and vpreset then rises to vdda, where the pump's open switch needs no park.
Xpresetmirror vpreset refgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=106 l=4 ad=30.74 as=30.74 pd=212.58 ps=212.58 $ about 2.2 reference currents, settles 30 pF well inside 1 us
Xpresetdiode0 vpreset vpreset presetsense vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ half the follower
Xpresetdiode1 vpreset vpreset presetsense vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ half the follower
Xpresetres0 presetsense presetfoot vssa sky130_fd_pr__res_high_po w=1 l=6.5 $ the slope resistor's size
Xpresetres1 presetsense presetfoot vssa sky130_fd_pr__res_high_po w=1 l=6.5 $ the slope resistor's size
Xpresetenable presetfoot preset vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, a few mV against the 1.1 kohm leg

* replica cell, a whole stage's current with its input held on
* The copy and replica diodes need not match the ring's loads, only each other. Their resistors
* lower their transconductance, which lowers the amplifier's noise at tailbias.
Xreplicares vdda replicatop vssa sky130_fd_pr__res_high_po w=4 l=1.8 $ same as Xcopyres
Xreplicadiode replica replica replicatop vdda sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ same as Xcopy
Xreplicainput replica vdda replicatail vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one ring input
* At 2 um the replica tail conducts more per square than the ring's 1 um tails, so it has 170
* squares where a tail has 224. It still follows the tails over temperature, which a 4 um device
* did not (5% more rise from -20 to 105 C at ss). Its gate noise reaches tailbias one for one, so
* the replica carries a whole stage's current, for twice the gate area at the same density.
Xreplicatail replicatail tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=340 l=2 ad=98.6 as=98.6 pd=680.58 ps=680.58 $ a ring tail's current, long for flicker

* amplifier from replica and copy levels to the tail gates
* The gates of the four tails and the replica tail, about 13 pF, are the filter on tailbias and the
* loop's dominant pole.
Xampsource ampsource refgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=180 l=2 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ 1.5 times the first amplifier's, for its noise at tailbias
Xampreplica mirror replica ampsource vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xampcopy tailbias copy ampsource vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xmirrordiode mirror mirror vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ W/L 7.5, a lower gm for its noise with the pair still saturated
Xmirrorout tailbias mirror vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ same as the diode
.ends vco
