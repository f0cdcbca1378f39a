Logic: calibration quotient of all ones
=======================================

The first cold start in the controller testbench computed DAC code 1023 in every band, stepped
up twice and failed. The divider returned 4095 for 118668 / 115.

The divider took its operands from a multiplexer that the sequencer drives only in the cycle
that starts a division. From the next cycle the divisor read zero, so every trial subtraction
succeeded.

The divider now holds the divisor from the start cycle on, and ``tb_divider`` checks it
against integer division with the operands removed after the start.
