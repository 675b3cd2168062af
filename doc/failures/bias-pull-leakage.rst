A wide pull device leaks at ff and 105 C
=======================================

The first top-end pull sank VBP through a 100 um NMOS. With its gate at VSS it leaked 2.1 uA at ff_hot (DC run of the bias generator), which lowered VBP by 5 mV at V_CTL 0.5 V, worth about 130 MHz at code 0 there.
The device was narrowed to 30 um at 0.5 um length, with the mirror ratio taken in the diode.
The copy's own leakage then left the pull device's gate floating near VSS, where it settled over microseconds. The startup bench at ff_hot, V_CTL 0.5 V failed its final window, whose halves differed by 7.25 MHz at 250 to 300 ns.
A 410 kohm bleeder from that gate to VSS holds it, and the same run then settled in 17 ns.
