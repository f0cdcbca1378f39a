Loop model: a 150 ps static phase error from the IRO controller's enable delays
===============================================================================

The IRO fit at typical measures 445 ps from a reference edge to the IRO's enable and 597 ps
from a mid edge, each the mean of a rising and a falling enable (601 and 810 ps at slow). The
TDC reads zero where Tin plus that 152 ps skew equals half a period, so the model's loop
settles with fb 164 to 170 ps ahead of the reference at typical over N (238 to 243 ps at slow,
130 to 143 ps at fast), against 80 ps for the static phase error in the specification and
10 ps for this term in the budget.

The skew is the same in both chop orders, so chopping does not remove it. The fit drives ref
and mid through equal 1 kOhm sources, with 20 fF and 10 fF of wire on them, so the difference
is inside ``iro_ctrl``. The tdc bench on transistors is the judge of the row; this note records
what the fit sees.
