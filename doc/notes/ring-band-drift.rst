Ring: frequency drifts after a band change
==========================================

With its switch off, a band capacitor's bottom plate floated. The ring's swing coupled through the
capacitor, pushed the plate below ground, and the switch's reverse conduction and junction then
moved its level over hundreds of ns. Band 31 ran 0.56 % faster 300 ns after start than at 5 ns and
was still rising, which the loop would see as a frequency ramp. Each plate now has a small
``nfet_01v8`` (``xh``, gate on the band pin) that holds it at vdd - Vt or above while its capacitor is
out. The drift after the first 50 ns fell to about 0.06 % in 250 ns, and the off-state residue
became smaller, so the top band rose by about 3 %.
