# pfd: overlap spread over the corners

Timing the reset with inverter delays gave an overlap of 319 ps at tt but 379 ps at ss and 244 ps at ff in the reset-loop probe behind benches/pfd.sp, because gate delay changes by a factor of about 1.6 between the slow-hot and fast-cold corners. The fix has three parts. The reset is timed by a ramp discharged with a copy of a current proportional to absolute temperature, which is nearly the same at ss (105 C, high resistance) and ff (-20 C, low resistance). The reset pulse cuts the output drivers directly instead of waiting for the flops to clear. The set edge of each output goes through two extra inverters, so gate delay is subtracted from the pulse width and offsets what remains in the reset path. The overlap is now 308, 296 and 285 ps at tt, ss and ff. The mixed corners still spread it (396 ps at ss and -20 C, 221 ps at ff, 105 C and 1.71 V), because the current follows temperature there while the gates follow the process.
