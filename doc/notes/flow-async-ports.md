# flow: the asynchronous inputs were left untimed

The corner reports of the second run had slack at every corner, but check_setup listed the paths
from cmp and inphase into their synchronisers as unconstrained. The constraints bounded the reset
and both flags with a path delay from the ports alone, and OpenSTA starts no path at an input that
has no input delay, so the bound never applied. The status and level outputs had the same gap.

We now give those ports an input or output delay of zero on refclk, which only serves as a start or
end for the path delays, and keep the hold checks off them. check_setup is clean at both corners,
and the bench prints the number of lines it gives (timing_warnings_slow, timing_warnings_fast) so
that a gap like this shows in the figures.
