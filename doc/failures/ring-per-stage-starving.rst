Ring with a starving pair per stage stops at low current
=========================================================

The first ring had its own starving PMOS and NMOS in every stage (8 times the inverter width, L 0.13u), biased from ideal diode currents.
At ff, 1.26 V and 105 C it did not oscillate with 16 to 40 uA of nominal ring current and settled at the balance point (0.64 V), and with 80 uA it ran at 3.5 GHz with a partial swing.
Near balance both branches of a starved stage carry the starving current, so the stage has almost no transconductance at low current and its gain is only the ratio of the internal source node capacitance to the output capacitance.
Wider starving devices raised that ratio but made the ring run on charge sharing (4.8 GHz at 24 uA with 16 times the width), and narrower ones stopped the ring altogether.
The ring now has one starving pair shared by all three stages, which oscillated at ff, 1.26 V and 105 C from 0.67 GHz at 8 uA to 8.1 GHz unstarved, rising with current over the whole range.
