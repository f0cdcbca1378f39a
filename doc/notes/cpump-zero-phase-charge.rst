Net pump charge at zero phase error
===================================

The PMOS switch gates loaded dn and dnb about six times more than the NMOS gates loaded up and
upb. With equal PFD drivers dn rose late, and larger dn drivers loaded the dn latch so that dn
came 59 ps late instead. We added gate dummies in the pump so every PFD output sees one NMOS and
one PMOS switch gate, and the two halves of the PFD are now identical. That exposed the pump's
own offset of -1.4 fC a cycle (about 47 ps at 30 uA), which scaled with the PMOS switch width.
Part of the dump-side switch's channel charge reaches out through the common source node at
every turn-on. Sizing the NMOS switches to carry about the same channel charge as the PMOS ones
(10 um against 8 um) brought the zero-phase charge to -0.2 to -0.4 fC at every corner.
