The header current moved with supply and temperature through the ISUM mirror
============================================================================

In the sign-off run on the extracted core, the part trimmed at ss ran 15% faster at V_CTL 0.5 V at 105 C and 1.26 V than at 25 C and 1.2 V, and supply pushing was 2.6 to 4.5 GHz/V.
A DC lab deck of the bias generator drove the header into a fixed rail of 0.95 V, with an ideal current for the DAC at code 32.
The header current rose 16% from 1.14 to 1.26 V at tt, while the current in the ISUM diode rose under 1%.
The single NMOS that copied ISUM into the VBP diode carried 1.41 times the diode's current at tt and 1.32 times at ss, 25 C, although both devices are the same size.
Its drain sits on VBPD, 0.65 to 0.78 V, and the diode's on ISUM, near 0.33 V, and in weak inversion the drain voltage raises the current steeply.
VBPD follows the supply, so this copy alone added 9.5% of the header current over the supply range, and at ss its ratio rose from 1.32 to 1.42 between 25 and 105 C.
The header against its diode added 6% over the supply range.

The fix is a composite device on each side of the mirror: a wide top NMOS (four times the bottom) on the same gate, which holds the bottom device's drain near 70 mV on both sides.
In the same DC deck the mirror's own rise over the supply range fell to 1.5 to 2.3%, and the whole header current's to 8.5 to 9.6%, of which the header itself is now most.
The mirror no longer compresses the code curve at low currents, so the same deck gave a wider trim span and a larger step at code 0.
A floor current of 16 units from the reference, steered to VSS while EN is low, and a triode device of 0.35 um instead of 0.3 um restore the step and the band's lower edge (lab macro runs on the schematic core, 20 ns each).
At ss, 25 C and 1.2 V, code 46 then gave 4.004 GHz at V_CTL 0.8 V, and at 105 C and 1.26 V the same code gave 3.666 GHz at V_CTL 0.5 V, against 3.948 GHz before.
Code 0 at ff, 25 C and 1.2 V gave 3.654 GHz, and the step from code 0 to code 1 at ff_hot was 53.5 MHz, against 62.3 MHz before in the same kind of run.
The header's own share of pushing is not mended. A longer header gains about half of it, and it is drawn in the core.
