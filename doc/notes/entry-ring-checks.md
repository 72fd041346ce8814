# make ring-gds: the drawing is checked, the faults' builds only draw

`make ring-gds` used to draw the ring and stop, so DRC, LVS and the extraction ran only inside the
whole sign-off of the ring. It now draws through `make ring-draw` and then runs
`signoff run signoff/ring.toml --only drc,lvs,pex`, which prints one verdict line a check.

Under `--only` signoff ends in SIGNOFF PARTIAL with exit 0, and a failed check that stands in
`signoff/pending` gives exit 0 too. The target therefore reads `build/signoff/ring/report.json`
after the run and fails unless drc, lvs and pex each read `pass`. We tried it with a pending row
`ring:lvs` on the tail gate fault: signoff said PARTIAL with lvs open, and the target failed with
`ring checks not passed: lvs`.

The two circuit faults that change the drawing (the ring's tail gate, caught by LVS, and the floor
bypass, caught by the jitter row) build with `make ring-draw`. With `make ring-gds` as its build,
the tail gate fault would stop in its own build, before the row that must catch it.

| run (copy of the tree at 92a2d0e with these changes) | result |
|---|---|
| `make ring-gds` on a fresh `build/` | drc, lvs and pex PASS, 10.7 s wall, 23.6 s CPU |
| the same with `tests/faults/ring_tail_gate.patch` applied | lvs FAIL (72 nets in the layout, 71 in the schematic), make exits 2 |
