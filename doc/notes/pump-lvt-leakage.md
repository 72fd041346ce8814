# pump: low-threshold up sources leaked at the fast hot crossing

The first up current sources were pfet_01v8_lvt units, parked off by pulling the gates of unused
branches to vdda. benches/pump.sp at ff, 105 C and 1.71 V showed the parked branches still
conducting: at code 0 the up current was 1.80 uA against 1.66 uA down (9 % mismatch), and with
pump_en low and up asserted 144 nA flowed into vctrl. At tt the same netlist was within 0.5 %.

A low-threshold PMOS at zero gate drive leaks about 0.7 nA per um of width at that corner, and the
fifteen parked units add up to roughly 0.15 uA. We moved every up unit to pfet_01v8, whose leakage
is a few pA. The standard device needs about 1.1 V of gate drive, which leaves no room for the
reference branch above vref, so the up bias is now fed by two down units from the down reference
instead. The disabled current is now below 0.3 nA and code 0 matches within 0.5 % at every corner.
