Model fit: the IRO run cost more than the rest of the fits together
===================================================================

The IRO fit ran the IRO with its controller, samplers and the whole wrap counter, at a time
step of 8 ps over 26 ns, and took 92 s of CPU at typical, about 28 ms a step. The wrap counter
holds some 340 of the run's 650 devices, and all of it switches at the IRO's rate.

The taps see only the counter's input stage, two minimum inverter inputs on p0 and on p4, so
the fit now loads them with that stage and leaves the counter out. The run takes 22 s, and the
IRO's frequency is the same to within 0.01 % (1.013 GHz forward and backward at typical). The
time step is now 12 ps, about a quarter of a stage delay at the fast corner, which brings the
run to about 20 s at typical and 40 s at slow.
