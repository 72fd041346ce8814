# div4: converter stops short of the ring's top at ff, 105 C and 1.71 V

benches/div4.sp drives div4 through a d2s converter from a 0.6 V differential source. At the
crossing of ff transistors, 105 C, 1.71 V and low passives, the ring's band 0 reaches 1264 MHz at
1.20 V (benches/ring.sp on the extracted ring), so div4 must divide at 1.517 GHz. With the
converter whose pull-down gates are 2/0.35 um lvt PMOS over 0.42/1 um NMOS, the converter's output
stayed at 0 V and div4 never toggled. Nothing has been mended.

| input to the converter | clk maximum, 10 to 20 ns | div4 ratio |
|---|---|---|
| 1.517 GHz | 0.3 mV | none |
| 1.40 GHz | 0.9 mV | none |
| 1.33 GHz | 5.5 mV | none |
| 1.264 GHz | 1.74 V | 4 |

The input source swung its full 0.6 V at every frequency. With the earlier converter (1/0.35 um lvt
PMOS over 0.5/0.5 um NMOS in the gates), div4 divided by 4 at 1.517 GHz at this crossing, so the
limit is in the converter and not in div4. The other three crossings pass (1.00, 1.19 and 1.37 GHz).
The converter already fails 5% above the ring's top here. We expect the cause in the new gate NMOS,
which is long and weak and so pulls its gate node down slowly, but we have not probed the gate nodes.
The divider check of the fit runs the same chain at 1.2 times the top at ff, so it is worth
watching after this change.

## Fix

The divider now has a converter of its own, d2sdiv, whose drains are compared with each other rather
than against a fixed trip point (doc/notes/d2sdiv-top-speed.md). div4 divides behind it at 1.2 times
the ring's top at every corner and crossing, and the clock's d2s stays as it was.
