Package resonance modulates the frequency after each start
===========================================================

With the rail started at its settled value, the lsb bench still failed its 1 MHz halves check at 46 of 64 codes at tt, by up to 6.5 MHz.
The period of each code carried a ringing of about 1.1 GHz that decayed over 4 ns (a lab copy of the lsb deck at tt, codes 36 to 40).
The bench's package (0.5 ohm and 1 nH in each supply lead) and the driver's 10 pF of decoupling form a resonance near 1.6 GHz with a Q near 14, and the step in supply current at each start excites it.
The driver cell now holds a second 10 pF behind 14 ohm of rppd, about the resonance's own impedance, which damps it within a few cycles.
A slower drift of 0.3% then remained, from the driver's self-bias settling through 140 kohm, and the bias resistor went back to 70 kohm (2 ns with the coupling capacitor).
The halves of codes 38 to 40 then agreed within 1.3 MHz from 3 ns and within 1 MHz from 4 ns, and the lsb window now starts at 4 ns.
Standby current through that resistor rises from 8.5 to about 17 uA.
