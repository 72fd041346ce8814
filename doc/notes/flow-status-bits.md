# flow: status bits from the fb side missed setup by 8 ns

The first run through the flow missed setup at the slow corner by 8.0 ns, on reg_rdata[1] and
reg_rdata[0]. Both bits read lost_fb straight from the watchdog's fb register, so that the lost and
locked bits still tell the truth while refclk is stopped. The constraints bounded every crossing
between refclk and fb to one fb period (10 ns), and OpenSTA subtracts the output budget of a port
(16 ns) from a path delay that ends there, so these two paths had 10 - 16 ns to make.

We now bound paths from fb to reg_rdata by the fb period on top of the port's budget, 26 ns, which
leaves the 10 ns for the wire and the read mux as intended. The RTL is unchanged. The next run met
setup and hold at both corners.
