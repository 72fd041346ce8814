# settle: behavioural fb edge wandering with the time step

The first settling runs at tt showed the phase error jumping by up to 32 ps from one reference
cycle to the next while vtune moved by 0.2 mV, which can account for under 3 ps. The response to
the 1 ns step was ragged and the lock-window mean moved by tens of picoseconds between runs that
differed only in the step cap (100 ps against 50 ps).

The fb edge comes from a B-source that follows the integrated phase, and ngspice sets no
breakpoint on it, so the edge lands wherever the truncation check lets the step end. With vtune
held and the default trtol, the edge alone moved by ±3.6 ps cycle to cycle, and inside the loop
the detector and pump turned that into the larger jumps. We now set `trtol=1` in the settle deck
and keep the 100 ps cap. The held-vtune spread drops to 0.8 ps for 7% more time points, or 1.3 ps
with the slower source edge that now matches the counter's fb edge. A 200 ps cap brings the spread
back to 11 ps even with `trtol=1`, and a source edge of about 300 ps with the default trtol also
gave 11 ps, so neither was kept. These figures come from a small deck of the phase source and the
fb buffer alone at tt (schematic, run folder build/runs/settle/jitter).

With the fix, the whole settle run at tt gave a static phase error of 18.83 ps with the 100 ps cap
and 18.62 ps with a 50 ps cap (schematic, run folders build/runs/settle/bench-tt-3 and
step4-tt-50p).
