# pfd: both pump switches off at every handover

Once the up and down currents stopped together, the offset bench (benches/pfd_offset.sp, real refin and count) at tt balanced with fb 28 ps late, against 26 ps early with the original detector and pump. benches/pfd.sp showed why. The down current rose to about 24 uA for some 200 ps after the start of each pulse, and over a pulse the pump delivered 33 ps more down charge than up charge at tt (44 ps at ss).

With up, upb, dn and dnb all crossing at mid-rail, each switch pair passes through a moment in which both switches are off. Ndn_on and Ndn_idle need about 1.2 V on the gate at tt and more at ss, so the down steering node dips while they hand over, and Ndn_on then recharges it from vctrl. The up side sees the same effect in the other direction, but less.

We skewed the complement drivers so that each pair is briefly both on. upb now has a strong pull-down and a weak pull-up, so it falls before up rises and rises after up falls, and dnb has the opposite, so dn rises 19 ps (tt) before dnb falls and the down pair's rising crossing sits at 1.12 V. The width difference is now -4.0 ps at tt, -0.9 ps at ss and -6.4 ps at ff, and the falling crossings stay within 7 ps of each other. The offset bench balances with fb 1.9 ps late at tt, 1.4 ps late at ss and 3.7 ps early at ff.
