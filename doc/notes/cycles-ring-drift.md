# cycles: a drifting ring read as a wrong-sign pull

The ten-cycle bench makes one run from lock and takes the neutral error of each step from the cycle
just before it, so the lock must be settled when the run starts. With the ring's band plates left
floating, the ring at fixed vtune sped up by about 0.2% over the first 500 ns, and the loop was still
pulling vtune down while it corrected the step. At tt (schematic) the errors after the 300 ps lead
step ran from 237 ps to −428 ps in ten cycles, and the bench read pull_lead_ps −158.4 ps while
pull_lag_ps was 257.5 ps. The bench was right to fail. Its neutral cycle read −16.4 ps, which looks
settled, so a single neutral error cannot show a drift of this kind.

The fix is in the ring, whose plates are now held at the tap's mean level while a band bit is off. The
same bench at tt then gave pull_lead_ps 268.9 ps and pull_lag_ps 262.4 ps, with a neutral cycle of
−1.9 ps, and the errors after the reference moved early (297, 263, 209, 150 and 100 ps) follow the model's
(300, 263, 209, 154 and 104 ps) within 5 ps.
