# layout: contact rows one nanometre short of their spacing

Widening the reference's lvt device to 29.75 um gave three licon.2 errors (contacts 0.17 um apart)
in one diffusion strip, in both Magic and KLayout's deck. The row of contacts was placed at a
0.34 um pitch, but each position was rounded on its own, so where the row's start fell on a half
nanometre two neighbours came out 0.339 um apart. `spread()` in layout/vco.py now rounds the row's
start once and steps the pitch from there. Every other contact moves by half a nanometre at most,
and `signoff run signoff/ring.toml --only drc,lvs` passes again.
