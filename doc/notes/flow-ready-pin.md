# flow: the ready pin

The ready output follows the watchdog combinationally like locked, so it joined the level outputs in
the constraints, bounded by the fb period with no hold check. A test now compares the output ports
of alsring_logic with the port lists in the constraints, so that a new pin cannot go untimed.

`python3 -m alsring.flow` on the logic with ready (routed layout, sky130hd, 5% derate):

| figure | before | with ready |
|---|---|---|
| router violations | 0 | 0 |
| setup slack, slow (ns) | 4.85 | 4.579 |
| hold slack, fast (ns) | 0.1226 | 0.1157 |
| setup slack, fast (ns) | 6.774 | 6.697 |
| hold slack, slow (ns) | 0.3624 | 0.3094 |

The new run also gave no timing warnings at either corner and 1152 logic cells. The "before" column
is the recorded sign-off run. The path to ready arrives 2.86 ns after refclk at the slow corner
against its 10 ns bound.
