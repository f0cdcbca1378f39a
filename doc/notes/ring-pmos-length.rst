Ring: longer PMOS costs the top band
====================================

To cut flicker noise we tried the ring's ``pfet_01v8_lvt`` devices at L = 0.5 um (six 14 um fingers)
and dropped the fixed load to 20 fF to make up for their larger capacitance. Band 31 at code 1023
then reached only 1.15 GHz at the typical corner, against about 1.5 GHz needed to leave 1.2 GHz at
the slow corner. The PMOS devices stay at 0.35 um, the shortest the lvt device allows, and only the
NMOS devices run at twice their minimum length.
