The top-end pull steepens the curve inside the band
==================================================

The header runs near its threshold at the band's top, so the frequency moves by 15 to 30 GHz per volt of its gate at tt and at 105 C (lab runs with the header gate forced, 5 ps step).
A pull on VBP that keeps the band's gain under 10 GHz/V there may move VBP by only about 0.4 V per volt of V_CTL, while range_high at ss_cold needs VBP lowered by about 0.3 V at 1.1 V.
Four designs were run on the band bench and recorded.

1. A pair with its tail from ISUM less five reference units on IREF. At ss, 105 C, 1.14 V (code 50) its ramp read 34 GHz/V at 1.08 V. A DC run put VBP at 0.575 V at V_CTL 1.0 V, worth about 4.47 GHz, while the ramp read 3.958 GHz there, so its mirror nodes, at a fraction of a microampere, lagged the ramp and then caught up steeply.
2. The same pair with nine reference units. Its static points at 25 mV (5 ps lab runs) gave at most 9.7 GHz/V in the band, but the units on IREF sat in triode while EN was low and whenever the ISUM copy was the smaller. At tt, code 32 and V_CTL 1.1 V the frequency settled at 4.78 GHz and then rose to 6.34 GHz from 110 to 140 ns after enable. Taking the units' current from a reference leg of its own removed the load on IREF, but its tail node then rose to VDD and the settle row read 157 ns.
3. Built: the fixed part of the tail comes through a 130 kohm resistor from VDD, and the mirror gate has a bleeder. It meets range_high and the settle row (startup runs at tt and ff_hot), but its ramp still reads far above 10 GHz/V inside the band at 1.14 V, 45.9 GHz/V at ss, -40 C (band run, code 51), and the settle row reads 73.7 ns at tt, V_CTL 1.1 V against 19.3 ns with the comparator.

4. A pair with no degeneration, its tail half of I_CTL, a knee 100/105 of the way from the replica to VDD and a sink mirror of gain 80, so that the pull rises exponentially below the knee. Points 10 mV apart, each from its own operating point (lab runs of the schematic macro, 5 ps step), gave at most 9.0 GHz/V inside the band at ss, -40 C, 1.14 V (code 51), 10.5 GHz/V at tt, 105 C, 1.14 V (code 27) and 11.8 GHz/V at ff, 105 C, 1.14 V (code 9), and the range bench on the schematic met range_high with 5.168 GHz at ss_cold. The band bench's ramp on the schematic read 50.8, 25.7 and 21.6 GHz/V inside the band at those three points, 71.2 GHz/V above it at ff, 105 C, 1.14 V, and a falling step of 0.15 GHz/V there. At ss, -40 C its curve (code 49) stayed at 4.17 GHz up to 1.05 V, where the static points (code 51) had already reached 5.06 GHz, and then rose by 0.16 GHz in 25 mV. By an estimate from the device sizes, the mirror's diode carries about 0.1 uA where the pull starts, and with the copy's 150 fF of gate that node follows V_CTL with a time constant near 40 ns, against the ramp's 4 ns for 10 mV. The startup bench at ff_hot, V_CTL 0.5 V also failed its final window (halves 1.56 MHz apart at 250 to 300 ns) without the bleeder. The third design was kept.

The lab runs of this fourth round also bounded the other ways.
An ideal current into RAIL moves the band's top more gently than a sink on VBP, 4.1 MHz per uA at ss, -40 C against about 30 MHz per uA, but code 63 at ss_cold needs about 290 uA there for 5.1 GHz, and a PMOS copy from VDD into RAIL gave at most 4.74 GHz, because at -40 C its gate cannot fall below the pair's output diode while the pair keeps its headroom.
An ideal current into ISUM stops at 4.84 GHz at ss_cold, code 63, even at 120 uA, because the header then leaves saturation.
For any exponential pull the gain where the curve leaves the band is about the frequency that the pull still has to add there, divided by the pull's slope voltage (about 26 mV cold), which comes to 8 to 10 GHz/V at ss_cold. A pull that meets the row on a ramp therefore needs its slow node carried at several microamperes from the pull's very start, or a top-end path whose frequency gain does not fall off as the header opens.

The row stays listed with its figures. A pull that adds current to the ring's rail beside the header, rather than lowering the header's gate, acts through the ring's own current gain, about seven times smaller than the header's, and needs RAIL as a port of the drawn core. A 60 um device there, fully on, gave 5.12 GHz at ss_cold, code 63 with the header left at its mirror's gate (lab run, 5 ps).

Later the standing current of ``doc/failures/bias-pull-onset-settling.rst`` (section 6) kept about 0.2 uA in the pull mirror's diode below the onset, which shortens the lag named in the fourth design.
``signoff sim`` of the band bench on the extracted core at 00da417 then read at most 53.3 GHz/V inside the band (ss, -40 C, 1.14 V, code 50) and 125.6 GHz/V above it (ff, -40 C, 1.14 V, code 8), against 127.2 and 237.1 GHz/V in the clean-clone run at bb14e87.
Both rows stay missed.
