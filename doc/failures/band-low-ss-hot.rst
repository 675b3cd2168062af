The bottom of the band is missed at ss, hot and high supply
===========================================================

In the sign-off run on the extracted core, the part trimmed at ss (code 54 at 25 C and 1.2 V) ran at 3.980 GHz with V_CTL at 0.5 V at 105 C and 1.26 V, against band_low's 3.75 GHz.
At -40 C and 1.14 V the same part ran at 3.014 GHz, so temperature and supply move the bottom of the tuning range by almost 1 GHz at ss.
Two causes add up. At ss the trim needs a high code, so the DAC's fixed current, which V_CTL cannot remove, is most of the bias current at V_CTL 0.5 V. The triode device is near its threshold at V_CTL 0.5 V, and its threshold falls with temperature (by roughly 0.1 V over the range for a typical coefficient, not measured here), so I_CTL there rises steeply.
This case is not fixed. A smaller I_CTL at the bottom of the range at every temperature, for example by subtracting a reference-derived current from the control mirror, or a larger I_CTL share with a wider trim span, are the candidates, and both move the trim reach and the step, which must be run again at every corner.
