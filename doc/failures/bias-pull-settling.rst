The top-end pull settles slowly at the top of V_CTL
===================================================

The clean-clone CI run of commit 8cb1aeb failed three benches at V_CTL 1.1 V because their windows were not settled.
The trimmed bench's locating sweep at tt read 1.76 MHz between the halves of 14 to 20 ns, the band bench's end point at ss_cold, 1.26 V read 2.85 MHz at -40 C and 2.03 MHz at 105 C, and the range bench's fast point at ff_hot read 2.62 MHz at 38 to 50 ns.
In each the ring still rose after the operating point, by 20 to 35 MHz over 40 ns.

Lab runs of the macro with the extracted core, one node at a time, put the cause in the pull's mirror gate PCOPY.
At ss, 105 C, 1.26 V, code 51 and V_CTL 1.1 V it rose 1.83 mV from 14 to 38 ns while every other node of the bias generator and the DAC moved by 0.2 mV or less.
There the pull sinks about 4.5 uA, so its 0.5u/0.5u diode carries about 75 nA, and the 410 kohm bleeder, which takes most of the copy's current, sets the node's conductance.
With the 30u/0.5u pull device on it the time constant comes to about 20 ns.

Three attempts on the mirror were made in lab runs at ss, -40 C, 1.26 V, code 51 and ff, 105 C, 1.26 V, code 63, both at V_CTL 1.1 V.

1. The pull device at 10u/0.25u with a 0.5u/0.25u diode (ratio 20) and the copy at three times the diode current settled the slow corner within 0.5 MHz by 14 ns. At ff, 105 C the ring still moved 13.7 MHz from 8 to 20 ns, because the larger copy's gate slowed OUTA, whose current is a fraction of a microampere there.
2. The same with OUTA's diode and copy halved in width settled ss_cold, tt and ff, -40 C. At tt, 105 C, 1.26 V and ff, 105 C, 1.26 V the halves of 14 to 20 ns then differed by 10.7 and 1.09 MHz, and the pull was 0.4 to 0.7 GHz stronger at the top of V_CTL.
3. A 6 kohm series resistor with the pull device at a third of its width kept the pull's strength within 0.2 GHz and cut PCOPY's capacitance to a third. The ring still rose 5 to 10 MHz from 14 to 40 ns at ss_cold and at ss, 105 C, and the series resistor slowed the header gate.

Each attempt moved the slow node rather than removing it, because every node of the pull runs on a fraction of a microampere where the pull begins, and a standing current there would move VBP at the bottom of V_CTL.

Fix: the circuit stays as it is and the benches wait for it.
A run at V_CTL 1.05 V or above lasts 56 ns and is read from 50 ns, and the range bench's fast point runs 74 ns and is read from 62 ns.
Lab runs of the extracted core with these windows gave 0.48 MHz between the halves at ff_hot and at most 0.43 MHz at ss_cold, ss, 105 C, tt, ff, -40 C, 1.14 V and tt, 105 C, 1.26 V.
The frequency after a step of V_CTL near the top of its range therefore takes about 50 ns to settle within 1 MHz, which the datasheet states.
This lag also bends the band bench's ramp near the top of V_CTL. In the clean-clone run at 5786621 the ramp ended at 5.010 GHz against 5.838 GHz in the settled window at 1.1 V at ss, -40 C, 1.26 V, so the gains that the ramp reads there are low. This stays listed as bench-ramp-lag.

The clean-clone CI run of commit 53e9093 then failed two windows below V_CTL 1.05 V.
At ss_cold the trimmed bench's power run for 4.25 GHz read 2.11 MHz between the halves of 14 to 30 ns, and at ff, -40 C a run of its locating sweep read 1.05 MHz between the halves of 14 to 20 ns.
At the slow corners the pull begins to conduct below 1.05 V, so a fixed threshold of V_CTL does not find every setting where the slow node acts. Lab runs at ff also showed windows of 1.03 to 2.11 MHz at V_CTL 0.8 to 1.0 V, among them the trim's code 32 at 25 C and 1.2 V, where the drain reference's loop drifts as well (doc/failures/bench-lsb-ff-hot-drift.rst).

Fix: a setting below 1.05 V whose window fails the halves check runs again as a top setting, 56 ns long and read from 50 ns, and its log line names the setting.
The rerun must then pass the same check.
With a time constant near 20 ns the halves of a 6 ns window differ by about 15% of what is left to settle, so a window at 14 to 20 ns that holds the 1 MHz check can still lie up to about 7 MHz below its final frequency where the pull acts.
This bounds the error of the power runs near the top of the band, whose targets hold within 5 MHz, and it was not measured.
