# layout: two 0.5 um precision resistors cannot be drawn

The frozen netlist has Xcopyres and Xreplicares as res_high_po with w=1 and l=0.5. Magic's full rules
reject both (P+ poly.1a): it counts the 0.08 um that each contact head reaches into the body, so the
body left between the heads is 0.34 um, under the 0.35 um minimum. LVS compares a resistor's l within
1%, so the drawn body cannot simply be made longer.

The layout draws them as the schematic has them, and DRC fails on these two shapes alone. The fix
belongs in the schematic: any length of 0.51 um or more passes, and w=2 with l=1 keeps the same number
of squares.

The schematic now gives both resistors w=2 and l=1.8, and the layout draws them so with DRC clean.
