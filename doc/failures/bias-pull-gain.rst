The top-end pull steepens the curve inside the band
==================================================

The header runs near its threshold at the band's top, so the frequency moves by 15 to 30 GHz per volt of its gate at tt and at 105 C (lab runs with the header gate forced, 5 ps step).
A pull on VBP that keeps the band's gain under 10 GHz/V there may move VBP by only about 0.4 V per volt of V_CTL, while range_high at ss_cold needs VBP lowered by about 0.3 V at 1.1 V.
Three designs were run on the band bench and recorded.

1. A pair with its tail from ISUM less five reference units on IREF. At ss, 105 C, 1.14 V (code 50) its ramp read 34 GHz/V at 1.08 V. A DC run put VBP at 0.575 V at V_CTL 1.0 V, worth about 4.47 GHz, while the ramp read 3.958 GHz there, so its mirror nodes, at a fraction of a microampere, lagged the ramp and then caught up steeply.
2. The same pair with nine reference units. Its static points at 25 mV (5 ps lab runs) gave at most 9.7 GHz/V in the band, but the units on IREF sat in triode while EN was low and whenever the ISUM copy was the smaller. At tt, code 32 and V_CTL 1.1 V the frequency settled at 4.78 GHz and then rose to 6.34 GHz from 110 to 140 ns after enable. Taking the units' current from a reference leg of its own removed the load on IREF, but its tail node then rose to VDD and the settle row read 157 ns.
3. Built: the fixed part of the tail comes through a 130 kohm resistor from VDD, and the mirror gate has a bleeder. It meets range_high and the settle row (startup runs at tt and ff_hot), but its ramp still reads far above 10 GHz/V inside the band at 1.14 V, 45.9 GHz/V at ss, -40 C (band run, code 51), and the settle row reads 73.7 ns at tt, V_CTL 1.1 V against 19.3 ns with the comparator.

The row stays listed with its figures. A pull that adds current to the ring's rail beside the header, rather than lowering the header's gate, acts through the ring's own current gain, about seven times smaller than the header's, and needs RAIL as a port of the drawn core. A 60 um device there, fully on, gave 5.12 GHz at ss_cold, code 63 with the header left at its mirror's gate (lab run, 5 ps).
