Lowest setting is above 3.1 GHz at ff_hot
=========================================

In the block deck at ff_hot (ff, 1.26 V, 105 C), code 0 at V_CTL 0.5 V ran at 3.30 GHz, above the 3.1 GHz that the lowest setting must reach.
At this corner the triode NMOS is well above threshold at 0.5 V, so I_CTL alone holds the ring current at 129 uA.
The same setting gave 1.54 GHz at tt, 0.49 GHz at ss_cold and 1.15 GHz at ss, 1.14 V and 105 C, so the floor is set by the spread of the triode current and not by the DAC floor.
This case is not fixed yet. A smaller I_CTL share at 0.5 V, for example a triode device with a higher threshold or a longer channel, would lower it.
