* alsring ring oscillator
.subckt vco vtune band3 band2 band1 band0 outp3 outp2 outp1 outp0 outn3 outn2 outn1 outn0 vdda vssa
* vtune sets a current into a load copy, and the amplifier matches the replica half-cell to it

* stage 0, inputs crossed from stage 3
Xinput0p outn0 outn3 tail0 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for speed, 0.3 um against flicker
Xinput0n outp0 outp3 tail0 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for speed, 0.3 um against flicker
Xtail0 tail0 tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long and wide for flicker, gate near 0.9 V
Xdiode0p outp0 outp0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 V drop at the 350 uA tail
Xdiode0n outn0 outn0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 V drop at the 350 uA tail
Xcross0p outp0 outn0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 of the diode, sharp edges without hysteresis
Xcross0n outn0 outp0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 of the diode, sharp edges without hysteresis

* stage 1
Xinput1p outn1 outp0 tail1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for speed, 0.3 um against flicker
Xinput1n outp1 outn0 tail1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for speed, 0.3 um against flicker
Xtail1 tail1 tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long and wide for flicker, gate near 0.9 V
Xdiode1p outp1 outp1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 V drop at the 350 uA tail
Xdiode1n outn1 outn1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 V drop at the 350 uA tail
Xcross1p outp1 outn1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 of the diode, sharp edges without hysteresis
Xcross1n outn1 outp1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 of the diode, sharp edges without hysteresis

* stage 2
Xinput2p outn2 outp1 tail2 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for speed, 0.3 um against flicker
Xinput2n outp2 outn1 tail2 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for speed, 0.3 um against flicker
Xtail2 tail2 tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long and wide for flicker, gate near 0.9 V
Xdiode2p outp2 outp2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 V drop at the 350 uA tail
Xdiode2n outn2 outn2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 V drop at the 350 uA tail
Xcross2p outp2 outn2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 of the diode, sharp edges without hysteresis
Xcross2n outn2 outp2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 of the diode, sharp edges without hysteresis

* stage 3
Xinput3p outn3 outp2 tail3 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for speed, 0.3 um against flicker
Xinput3n outp3 outn2 tail3 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for speed, 0.3 um against flicker
Xtail3 tail3 tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long and wide for flicker, gate near 0.9 V
Xdiode3p outp3 outp3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 V drop at the 350 uA tail
Xdiode3n outn3 outn3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 V drop at the 350 uA tail
Xcross3p outp3 outn3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 of the diode, sharp edges without hysteresis
Xcross3n outn3 outp3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 of the diode, sharp edges without hysteresis

* While a bit is off, a small PMOS across each capacitor ties its plate to the tap, so the plate
* has a DC level. Left floating, the plate sat near ground, the tap swing pulled it below vssa
* through the off switch, and it charged up over microseconds, so the ring sped up at fixed vtune.

* band bit 0, one unit on each tap
Xcap0p0 outp0 plate0p0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.45 $ one 15 fF unit
Xswitch0p0 plate0p0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um a unit, RC near 20 ps
Xhold0p0 plate0p0 band0 outp0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap0n0 outn0 plate0n0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.45 $ one 15 fF unit
Xswitch0n0 plate0n0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um a unit, RC near 20 ps
Xhold0n0 plate0n0 band0 outn0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap0p1 outp1 plate0p1 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.45 $ one 15 fF unit
Xswitch0p1 plate0p1 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um a unit, RC near 20 ps
Xhold0p1 plate0p1 band0 outp1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap0n1 outn1 plate0n1 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.45 $ one 15 fF unit
Xswitch0n1 plate0n1 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um a unit, RC near 20 ps
Xhold0n1 plate0n1 band0 outn1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap0p2 outp2 plate0p2 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.45 $ one 15 fF unit
Xswitch0p2 plate0p2 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um a unit, RC near 20 ps
Xhold0p2 plate0p2 band0 outp2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap0n2 outn2 plate0n2 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.45 $ one 15 fF unit
Xswitch0n2 plate0n2 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um a unit, RC near 20 ps
Xhold0n2 plate0n2 band0 outn2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap0p3 outp3 plate0p3 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.45 $ one 15 fF unit
Xswitch0p3 plate0p3 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um a unit, RC near 20 ps
Xhold0p3 plate0p3 band0 outp3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap0n3 outn3 plate0n3 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.45 $ one 15 fF unit
Xswitch0n3 plate0n3 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.75 um a unit, RC near 20 ps
Xhold0n3 plate0n3 band0 outn3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap

* band bit 1, two units on each tap
Xcap1p0 outp0 plate1p0 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=2.45 $ two 15 fF units
Xswitch1p0 plate1p0 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um a unit, RC near 20 ps
Xhold1p0 plate1p0 band1 outp0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap1n0 outn0 plate1n0 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=2.45 $ two 15 fF units
Xswitch1n0 plate1n0 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um a unit, RC near 20 ps
Xhold1n0 plate1n0 band1 outn0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap1p1 outp1 plate1p1 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=2.45 $ two 15 fF units
Xswitch1p1 plate1p1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um a unit, RC near 20 ps
Xhold1p1 plate1p1 band1 outp1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap1n1 outn1 plate1n1 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=2.45 $ two 15 fF units
Xswitch1n1 plate1n1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um a unit, RC near 20 ps
Xhold1n1 plate1n1 band1 outn1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap1p2 outp2 plate1p2 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=2.45 $ two 15 fF units
Xswitch1p2 plate1p2 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um a unit, RC near 20 ps
Xhold1p2 plate1p2 band1 outp2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap1n2 outn2 plate1n2 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=2.45 $ two 15 fF units
Xswitch1n2 plate1n2 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um a unit, RC near 20 ps
Xhold1n2 plate1n2 band1 outn2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap1p3 outp3 plate1p3 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=2.45 $ two 15 fF units
Xswitch1p3 plate1p3 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um a unit, RC near 20 ps
Xhold1p3 plate1p3 band1 outp3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap1n3 outn3 plate1n3 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=2.45 $ two 15 fF units
Xswitch1n3 plate1n3 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um a unit, RC near 20 ps
Xhold1n3 plate1n3 band1 outn3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap

* band bit 2, four units on each tap
Xcap2p0 outp0 plate2p0 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=5.05 $ four 15 fF units
Xswitch2p0 plate2p0 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 um a unit, RC near 20 ps
Xhold2p0 plate2p0 band2 outp0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap2n0 outn0 plate2n0 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=5.05 $ four 15 fF units
Xswitch2n0 plate2n0 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 um a unit, RC near 20 ps
Xhold2n0 plate2n0 band2 outn0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap2p1 outp1 plate2p1 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=5.05 $ four 15 fF units
Xswitch2p1 plate2p1 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 um a unit, RC near 20 ps
Xhold2p1 plate2p1 band2 outp1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap2n1 outn1 plate2n1 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=5.05 $ four 15 fF units
Xswitch2n1 plate2n1 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 um a unit, RC near 20 ps
Xhold2n1 plate2n1 band2 outn1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap2p2 outp2 plate2p2 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=5.05 $ four 15 fF units
Xswitch2p2 plate2p2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 um a unit, RC near 20 ps
Xhold2p2 plate2p2 band2 outp2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap2n2 outn2 plate2n2 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=5.05 $ four 15 fF units
Xswitch2n2 plate2n2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 um a unit, RC near 20 ps
Xhold2n2 plate2n2 band2 outn2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap2p3 outp3 plate2p3 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=5.05 $ four 15 fF units
Xswitch2p3 plate2p3 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 um a unit, RC near 20 ps
Xhold2p3 plate2p3 band2 outp3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap2n3 outn3 plate2n3 sky130_fd_pr__cap_mim_m3_1 w=5.63 l=5.05 $ four 15 fF units
Xswitch2n3 plate2n3 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 um a unit, RC near 20 ps
Xhold2n3 plate2n3 band2 outn3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap

* band bit 3, eight units on each tap
Xcap3p0 outp0 plate3p0 sky130_fd_pr__cap_mim_m3_1 w=11.41 l=5.05 $ eight 15 fF units
Xswitch3p0 plate3p0 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.75 um a unit, RC near 20 ps
Xhold3p0 plate3p0 band3 outp0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap3n0 outn0 plate3n0 sky130_fd_pr__cap_mim_m3_1 w=11.41 l=5.05 $ eight 15 fF units
Xswitch3n0 plate3n0 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.75 um a unit, RC near 20 ps
Xhold3n0 plate3n0 band3 outn0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap3p1 outp1 plate3p1 sky130_fd_pr__cap_mim_m3_1 w=11.41 l=5.05 $ eight 15 fF units
Xswitch3p1 plate3p1 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.75 um a unit, RC near 20 ps
Xhold3p1 plate3p1 band3 outp1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap3n1 outn1 plate3n1 sky130_fd_pr__cap_mim_m3_1 w=11.41 l=5.05 $ eight 15 fF units
Xswitch3n1 plate3n1 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.75 um a unit, RC near 20 ps
Xhold3n1 plate3n1 band3 outn1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap3p2 outp2 plate3p2 sky130_fd_pr__cap_mim_m3_1 w=11.41 l=5.05 $ eight 15 fF units
Xswitch3p2 plate3p2 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.75 um a unit, RC near 20 ps
Xhold3p2 plate3p2 band3 outp2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap3n2 outn2 plate3n2 sky130_fd_pr__cap_mim_m3_1 w=11.41 l=5.05 $ eight 15 fF units
Xswitch3n2 plate3n2 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.75 um a unit, RC near 20 ps
Xhold3n2 plate3n2 band3 outn2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap3p3 outp3 plate3p3 sky130_fd_pr__cap_mim_m3_1 w=11.41 l=5.05 $ eight 15 fF units
Xswitch3p3 plate3p3 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.75 um a unit, RC near 20 ps
Xhold3p3 plate3p3 band3 outp3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap
Xcap3n3 outn3 plate3n3 sky130_fd_pr__cap_mim_m3_1 w=11.41 l=5.05 $ eight 15 fF units
Xswitch3n3 plate3n3 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.75 um a unit, RC near 20 ps
Xhold3n3 plate3n3 band3 outn3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little gate charge on the tap

* tuning current into a copy of one load
Xcopy copy copy vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ an eighth of a ring diode
Xfollower copy vtune sense vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide lvt for a low knee, 0.3 um for flicker
Xslope sense vssa vssa sky130_fd_pr__res_high_po w=1 l=52 $ 17 kohm sets the tuning slope
Xfloor copy vssa vssa sky130_fd_pr__res_high_po w=1 l=130 $ 42 kohm, most of the minimum current
Xtriode copy vdda vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode, 12 uA, drops at ss to hold the gain

* replica half-cell, an eighth of a stage with its input held on
Xreplicadiode replica replica vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ an eighth of a ring diode
Xreplicacross replica vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off like the cross device on the low side
Xreplicainput replica vdda replicatail vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of a ring input
Xreplicatail replicatail tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ an eighth of a ring tail

* amplifier from replica and copy levels to the tail gates
Xampreplica mirror replica ampsource vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair works with inputs down to 0.6 V
Xampcopy tailbias copy ampsource vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair works with inputs down to 0.6 V
Xmirrordiode mirror mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for output resistance
Xmirrorout tailbias mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for output resistance
Xampsource vdda ampsource vssa sky130_fd_pr__res_high_po w=1 l=70 $ 23 kohm, about 15 uA

* wiring
Cwoutp0 outp0 vssa 5f
Cwoutn0 outn0 vssa 5f
Cwoutp1 outp1 vssa 5f
Cwoutn1 outn1 vssa 5f
Cwoutp2 outp2 vssa 5f
Cwoutn2 outn2 vssa 5f
Cwoutp3 outp3 vssa 5f
Cwoutn3 outn3 vssa 5f
Cwtail0 tail0 vssa 1f
Cwtail1 tail1 vssa 1f
Cwtail2 tail2 vssa 1f
Cwtail3 tail3 vssa 1f
Cwplate0p0 plate0p0 vssa 1f
Cwplate0n0 plate0n0 vssa 1f
Cwplate0p1 plate0p1 vssa 1f
Cwplate0n1 plate0n1 vssa 1f
Cwplate0p2 plate0p2 vssa 1f
Cwplate0n2 plate0n2 vssa 1f
Cwplate0p3 plate0p3 vssa 1f
Cwplate0n3 plate0n3 vssa 1f
Cwplate1p0 plate1p0 vssa 1f
Cwplate1n0 plate1n0 vssa 1f
Cwplate1p1 plate1p1 vssa 1f
Cwplate1n1 plate1n1 vssa 1f
Cwplate1p2 plate1p2 vssa 1f
Cwplate1n2 plate1n2 vssa 1f
Cwplate1p3 plate1p3 vssa 1f
Cwplate1n3 plate1n3 vssa 1f
Cwplate2p0 plate2p0 vssa 1f
Cwplate2n0 plate2n0 vssa 1f
Cwplate2p1 plate2p1 vssa 1f
Cwplate2n1 plate2n1 vssa 1f
Cwplate2p2 plate2p2 vssa 1f
Cwplate2n2 plate2n2 vssa 1f
Cwplate2p3 plate2p3 vssa 1f
Cwplate2n3 plate2n3 vssa 1f
Cwplate3p0 plate3p0 vssa 1f
Cwplate3n0 plate3n0 vssa 1f
Cwplate3p1 plate3p1 vssa 1f
Cwplate3n1 plate3n1 vssa 1f
Cwplate3p2 plate3p2 vssa 1f
Cwplate3n2 plate3n2 vssa 1f
Cwplate3p3 plate3p3 vssa 1f
Cwplate3n3 plate3n3 vssa 1f
Cwtailbias tailbias vssa 5f
Cwcopy copy vssa 2f
Cwsense sense vssa 1f
Cwreplica replica vssa 1f
Cwreplicatail replicatail vssa 1f
Cwmirror mirror vssa 1f
Cwampsource ampsource vssa 1f
.ends vco
