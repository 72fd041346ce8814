# dutycmp: minimum complement inverter skewed the averages at ss

The first complement inverter (nfet 1 um, pfet 2.45 um) was tuned to zero skew at tt, but at ss the
average of the complement came out 12 mV high against clk_out for an exact 50% input, and 5 mV low at ff.
That is 0.35% of duty at ss, most of the budget, found with benches/dutycmp.sp and a standalone inverter
deck in the run folder. Its rise and fall delays were 20 ps to 30 ps into the averager resistor, and their
difference moved with temperature and process.
Three times the width (nfet 3 um, pfet 6.4 um) cut the delays, and the skew now stays between -3.7 mV
(ff at 105 C) and +5.3 mV (ss at -20 C) over the corners and crossings, about 0.15% of duty at worst.
What is left follows the edge shapes of clk_out, so it has to be checked again with the clkout block as
the source.
