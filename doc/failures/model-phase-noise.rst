The phase-noise estimate misses the stretch row by 10 to 18 dB
==============================================================

The model bench estimates the phase noise at 1 MHz from .noise, as the current noise of the header and of the bias generator that feeds it, referred to I_B, times the ring's gain dF/dI_B.
The clean-clone CI run at b3a04aa gave -64.1, -70.5 and -62.5 dBc/Hz at tt, ss_cold and ff_hot on the extracted core, against the stretch row's -80 dBc/Hz.
The estimate counts only the bias path. The ring's own inverters add to it, so the part is no better than these figures.

At tt, code 26, the I_B-referred noise was 15.3 pA/sqrt(Hz) at 1 MHz on an I_B of 37.3 uA, and the ring's gain was 0.0575 GHz/uA there.
The largest shares of the output noise came from the VBP diode (19%), the control current's PMOS diode (13%), the NMOS mirror into the VBP diode (10%), the ISUM diode (9%), a DAC reference unit of the merged array (9%) and the replica copy (7%).
Flicker noise made 44% of the total at 1 MHz at tt, 51% at ss_cold and 35% at ff_hot. The devices are short for speed and headroom (0.3 to 0.5 um), and every mirror in the chain adds its own noise at a gain near one.

The design is not changed for this stretch row. A filter on the header gate below 1 MHz would take a capacitor of about 100 pF with the 2 kohm series resistor, and it would slow the response to V_CTL that FM-UWB modulation needs. Longer mirror devices lower the flicker part but cost headroom at ss_cold and speed at the header gate (doc/failures/bias-header-gate-settling.rst).
The row stays printed as missed, with its figures in signoff/pending.
