# settle: the neighbouring band at ss locks outside the window

The ss settling run also starts one band off, so that lock lands near a window edge. At ss the
search picks band 0, the fastest, for 800 MHz (0.835 V). Its only neighbour, band 1, tops out near
756 MHz at 1.20 V, so a one-band-off run at N = 32 has to lock beyond the window. In the schematic
run with the oscillator behavioural it locked at 1.448 V with a static phase error of 38.9 ps
(settle at ss, run folder build/runs/settle/bench-ss-2). That tells us about the detector, pump and
filter above the window, where the ring itself has not been simulated at ss, and nothing about a
lock just inside an edge.

The bench now looks for the case that was meant. Over the five grades it takes the neighbours of
the band that the model's search picks, keeps those that hold the grade inside 0.45 to 1.20 V, and
runs the one whose lock voltage is nearest a window end. On the ss band table after the band-plate
fix that is N = 20 in band 2, at 0.483 V. A first run gave a static phase error of 28.0 ps there,
with 1.0 ps of deviation (settle at ss, build/runs/lead/settle-ss, schematic, before the detector
and pump repairs were final). The figure is printed as `edge_spe_ps` and has its own row.
