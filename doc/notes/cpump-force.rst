Forced-up mode disturbing the cascode bias
==========================================

The first forced-up mode only blocked the dn current's path to dump, so the dn side's drain
node floated up to vdd. The large cascode's channel coupled that step into vcp, the forced
current sagged by 12 % for about 40 ns, and on release vcp dipped to 0.16 V and took 30 ns to
recover. We now send the dn current to vss through a small NMOS (Xsnb) while force is high. The
drain node only moves by about 0.3 V, the forced current equals the DC up current to 0.1 %,
and the pump current settles within 4 ns of release.
