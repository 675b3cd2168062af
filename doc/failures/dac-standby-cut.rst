Cutting the DAC units in standby leaves the frequency unsettled after enable
============================================================================

To bring the standby current under its 60 uA budget, the DAC's dump switches were also opened while EN was low, so that no unit drew current in standby.
A standby run (signoff sim at tt, ss_cold and ff_hot) then gave 23.8 to 45.5 uA, against 61 to 84 uA before.
The startup bench at V_CTL 0.5 V gave no figure at tt and ff_hot, because the halves of its window at 250 to 300 ns still differed by 6.2 and 8.6 MHz.
Read in 20 ns slices, the frequency at tt fell from 4.31 GHz after enable to 3.28 GHz at 160 ns and then rose again by 35 MHz up to 300 ns.
The units sit in triode in standby, and their gate charge changes when they return to saturation at enable. Their common gate IREF is a slow node, several picofarads of unit gates on the gm of twenty reference units, so it takes well over 100 ns to return.
The change was taken back. The DAC keeps its units steered to VSS while EN is low, and the bias generator's floor is steered the same way, so the standby budget stays missed and listed.
A standby cut needs the common gate held by a faster driver than the reference diode, or the units' drains held near their running voltage, and neither is built.
