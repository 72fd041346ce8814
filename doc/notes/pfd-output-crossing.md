# pfd: true and complement outputs out of step

A weak cross-coupled inverter pair on the true and complement nodes, meant to pull their crossing to mid-rail, fought the drivers and stretched the rising edge of the cut node into a 250 ps ramp (reset-loop probe, ff). With the pair removed, the crossing of up and upb was at 0.71 V and 12 ps apart on the rising edge once benches/pfd.sp loaded the outputs with the real pump at tt, because the pump's switch gates load the pass-gate side differently from the inverter side. The true-side first inverter was resized (1.75 um pmos, 0.62 um nmos) against the pump load, which puts the crossings between 0.80 V and 1.03 V and the edges within 5 ps at tt, ss and ff.
