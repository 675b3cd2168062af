Header gate settles in 30 ns
============================

In the first current-fed version the VBP diode carried a 24th of the header current (11 uA at tt) and reached the header's gate through 10 kohm.
After EN the frequency took 30 ns to come within 1% at tt, code 32 (lab deck from the held state), and from an operating point the halves of a 5 to 12 ns window differed by 44 MHz.
The header's gate with its Miller part is about 0.5 pF, so both the diode's own time constant and the series resistor's were 3 to 5 ns, and the ring's rail leaving its balance point kicks that gate at every start.
The diode now carries a sixth of the header current (44 uA at tt, four of the header's fingers), and the series resistor is 2 kohm.
From an operating point the frequency is within 0.1% after 6 ns, and the osc bench at tt passes its 10 to 16 ns window.
The cost is about 30 uA more in the bias generator, and up to 0.3 mA through the series resistor while the bypass is on at the top of V_CTL.
