The bottom of the band is missed at ss, hot and high supply
===========================================================

In the sign-off run on the extracted core, the part trimmed at ss (code 54 at 25 C and 1.2 V) ran at 3.980 GHz with V_CTL at 0.5 V at 105 C and 1.26 V, against band_low's 3.75 GHz.
At -40 C and 1.14 V the same part ran at 3.014 GHz, so temperature and supply move the bottom of the tuning range by almost 1 GHz at ss.
The first reading was that two causes add up. At ss the trim needs a high code, so the DAC's fixed current, which V_CTL cannot remove, is most of the bias current at V_CTL 0.5 V. The triode device is near its threshold at V_CTL 0.5 V, and its threshold falls with temperature, so I_CTL there was expected to rise steeply.

A DC lab deck of the bias generator then showed that the larger part of the rise came from the ISUM mirror and not from the triode device (doc/failures/bias-mirror-drain-voltage.rst).
I_CTL at V_CTL 0.5 V rose only from 1.34 to 1.51 uA between 25 and 105 C at ss, while the mirror's copy ratio rose 7% and its drain voltage added another 9% of the header current over the supply range.
With composite mirrors, a floor of 16 reference units in the bias generator and a triode device of 0.35 um, the band bench on the extracted core (signoff sim at tt, ss_cold and ff_hot) trimmed ss to code 50 and gave at most 3.692 GHz at V_CTL 0.5 V, at ss, 105 C and 1.26 V.
The worst of the four band_low points was 3.449 GHz at tt and 3.240 GHz at ff_hot, each at 105 C and 1.26 V.
The clean-clone run named in the README gave the same figures, and band_low is met.
