DAC switch drop at ss_cold
==========================

The first cut of figring_dac had switches of 4 um for D5 and 0.3 um for the floor. In the block deck at ss_cold with ISUM pinned at 0.6 V and code 63, the D5 switch dropped 67 mV and the floor cascode kept only 24 mV over its saturation voltage. The switch gate sits at VSS while its source is near 0.63 V, so at ss and -40 C it has little overdrive. Every switch width was doubled (8 um for D5, 1 um for the floor), and the length of the cascode bias resistor XMPB_A was cut from 16 um to 13 um to move about 30 mV from the unit to the cascode. The same run now gives 88 mV of margin on the units and 125 mV on the cascodes.
