# pump: the up switch's gate charge kept the up current flowing

With the detector's true and complement outputs crossing together, benches/pfd.sp at tt still put the end of the up current 37 ps after the end of the down current. Pup_on is 2 um wide and its gate (upb) swings the full supply at the end of a pulse, so its gate-to-drain and channel charge goes into vctrl as if the up current had lasted longer. Ndn_on is only 0.5 um wide and adds little.

We added Pup_dummy, a PMOS with source and drain both on vctrl and its gate on up, which takes that charge back as up falls. With the detector as it was then, a dummy of half the switch's width (1.1 um) still left the up current 11 ps late at tt, so we widened it by simulation. At 1.65 um, and with the detector's later handover skew, the down current stops 3.2 ps before the up current at tt, 1.3 ps after it at ss and 3.3 ps before it at ff. At ss and -20 C it stops 11.8 ps early, which is outside the 5 ps line, although that corner is not one of the line's. The extra gate on up leaves the detector's up/down skew at 6.0 ps at tt and 6.7 ps at ff, inside its 10 ps.
