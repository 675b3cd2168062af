DAC cascodes leave saturation at ss_hot
=======================================

At ss_hot (1.14 V, 105 C) with ISUM pinned at 0.6 V and code 63, the bit cascodes sit 16 mV below their saturation voltage while the units keep 130 mV. The reference cascode at ff_hot is 66 mV below saturation in a separate operating-point run. The cascode gate comes from a long PMOS in triode (XMPB_A), whose resistance rises with temperature, so the unit drain voltage grows from 0.27 V at ss_cold to 0.37 V at ss_hot. I_DAC at code 63 moves only 0.02% between ISUM at 0.3 V and 0.6 V there, and the ISUM stand-in sits at 0.33 V at ss_hot, so no fix is made yet. A cascode bias with a smaller temperature coefficient is the open fix.
