Logic: DAC code steps kept the model's loop outside 100 ppm
==========================================================

With the wider DAC span one code moves the ring by about 270 ppm at typical (fit
``ring.shape_h1`` = 0.14, so 0.14/512 a code). The accumulator drove the DAC with its top ten
bits, so in lock the code stepped between two neighbours every 100 cycles or so and each step
stayed. The proportional path absorbs a step in four or five periods, and during that time the
8-period frequency windows of the model read up to 250 ppm. At N = 12 with the code-0 count moved
by one (typical fit) the loop never stayed within 100 ppm, so the model bench had no cold lock to
report.

The integrator now passes the accumulator's fraction through a first-order noise shaper while it
integrates, so the DAC takes code k + 1 in f of every 256 cycles, one cycle at a time, and the
ring's frequency averages out within a window. The same run locks in 7.8 us and the windows stay
within 26 ppm after 12 us (N = 12) and 19 ppm (N = 24). ``tb_integrator`` checks the duty of the
LSB, the top code and a forced code.
