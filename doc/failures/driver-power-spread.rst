Driver output power spread over process
=======================================

With the output inverter switching a saturated drain current into the coupling
node, the first sizing grid at 4 GHz spread 9 to 11 dB between ss_hot and
ff_cold, against the 6 dB window of -22 to -16 dBm. The drain current at half
supply is 0.23 mA/um for the NMOS at ss_hot and 0.50 mA/um at ff_cold, so the
saturated stage alone spreads about 7 dB. A rppd resistor in series clips the
fast corners once the output inverter enters triode, and it was kept at about
280 ohm. A resistor large enough to set the current at every corner needs an
output inverter near 10 um wide, which the chain cannot drive at ss.

In the AC-coupled driver of the current-fed ring the series resistor is about 540 ohm, which holds ff, -40 C, 1.26 V at -16.4 dBm in the driver block deck.
