# pfd: reset ramp current far below the mirror ratio

The first timed reset stage copied the bias current from a 0.42 um wide diode into one 4.2 um wide source, expecting ten times the current. In benches/pfd.sp at tt the overlap came out at 3.3 ns instead of about 300 ps. The narrow diode has a different threshold from the wide source, so the copy gave only about a fifth of the intended current. The diode and the ramp sources are now identical 1 um by 0.5 um units, and the ratio is set by the number of units.
