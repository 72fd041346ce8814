# layout: tall devices out of a tap's reach

Magic's full rules want every n diffusion within 15 um of a p tap (LU.2) and every p diffusion within
15 um of an n tap (LU.3). The bias rows first had taps only under their rails, and segments up to 17 um
tall, so 8 places failed. The same happened in the stages once the tail grew to 112/1 um, which fits
the column only as five fingers of 22.4 um, and in the PMOS row, where the 120/4 um amplifier source was
35 um long.

We put a tap strip on met1 beside each transistor of both bias rows, a p tap up the left edge of each
stage from the vssa rail to the top of the input pair, and let the bias fingers grow to 20 um, which
keeps the widest device within reach of the strips on either side.
