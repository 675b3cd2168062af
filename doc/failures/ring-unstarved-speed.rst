Unstarved speed is below the plan at the slow corners
=====================================================

With VBP at VSS and VBN at VDD, the ring with its driver-input dummies ran at 6.57 GHz at tt, 4.82 GHz at ss_cold and 4.74 GHz at ss, 1.14 V and 105 C, against the 6 GHz goal at the last corner.
The block deck at code 63 and V_CTL 1.1 V gave 3.33 GHz at ss_cold and 3.59 GHz at ss, 1.14 V and 105 C, far below 5.1 GHz.
The limit is the speed of sg13_lv inverters at 1.14 V with the fixed dummy load, since a plain three-inverter ring without starving devices was measured at 5.3 GHz at ss_cold.
Doubling the inverter widths added 1.6% and doubling the starving widths added 4%, so sizing alone will not close the gap, and this case stays open.
