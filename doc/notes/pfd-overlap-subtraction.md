# pfd: overlap held by subtracting gate delay, undone by the stop times

The compact detector's overlap is almost all gate delay, so it follows the process. benches/pfd.sp gives 274 ps at tt, 376 ps at ss, 356 ps at ss and -20 C and 208 ps at ff, against 250 to 350 ps.

We tried a third scheme on top of the matched outputs. Each output was driven from a gate (up_pulse) that rises two gates after the flop sets but falls as soon as it clears, so that the reset path keeps its gate delay while the output's rising edge pays it too, and most of it drops out of the overlap. The remaining delay came from a longer res_high_po resistor (30 um) into a MOS gate capacitor in place of the MIM capacitor, because the resistor moves 15% at ss and -13% at ff while gate oxide moves only a few percent, against about 30% for a MIM capacitor and for gate delay. Small loads on dn and dnb matched the pump's heavier up switches. The overlap then came out at 319 ps at tt, 338 ps at ss and 279 ps at ff, with the up/down skew within 4 ps.

The pump's stop times did not survive it. With the output's rising edge now following a slow delay stage, the outputs at ss had not reached the rail when the reset arrived, and the down switch, which needs about 1.5 V on its gate at ss, was already letting go. The stop skew moved by 13 to 15 ps between tt and ss in every sizing we tried (for example -16.0 ps at tt and -2.8 ps at ss, with the bench's earlier 20 ps step, whose noise was about 4 ps), so no dummy width puts both inside 5 ps. A version with a sharpened delay stage gave 249 ps and 293 ps of overlap but the same spread. The detector was left as it is, and the overlap stays open.
