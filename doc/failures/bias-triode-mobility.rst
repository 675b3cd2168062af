Triode current rises too slowly above V_CTL 0.8 V
=================================================

With the triode drain held at 0.23 V by the reference-derived cascode, a DC run of the bias generator with the header at a fixed drain (a lab deck, tt, code 32) gave a header current of 320 uA at V_CTL 0.8 V and 385 uA at 1.0 V.
Less the DAC's fixed share, I_CTL rose only 1.31 times from 0.8 to 1.0 V, against the 1.8 times from 0.8 to 1.1 V that the plan budgets.
The drain stays flat (0.226 to 0.236 V over 0.5 to 1.1 V), so the cause is the triode device itself: mobility falls with gate field in this thin oxide, and the law flattens well before 1.1 V.
A longer device does not help, because the loss follows the vertical field.
The top of the band is therefore not reached through I_CTL.
Above five sixths of VDD on V_CTL, the bypass comparator pulls the header gate to VSS, which gives range_high and band_high their margin, and the band itself is covered below the comparator's threshold.
The band bench prints the frequency at V_CTL 0.9 V at every point, so that the coverage without the comparator stays visible.
The budget line of 1.8 stays unmet and listed.

With the triode device at 0.35 um and the composite ISUM mirrors, the same kind of DC lab deck (ideal IAUX of 2 uA and ideal DAC current, header into a fixed rail of 0.95 V) gave I_CTL(1.1 V)/I_CTL(0.8 V) of 1.67 at tt, 2.02 at ss_cold and 1.46 at ff_hot.
The triode drain at V_CTL 0.8 V was 0.245 V at tt, 0.266 V at ss_cold and 0.226 V at ff_hot in that deck, within 9% of its tt value.
