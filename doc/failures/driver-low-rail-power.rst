Driver output power at a low ring rail and the slow hot corner
==============================================================

With the ring rail 0.1 V below its estimate at ss, 105 C, 1.14 V (0.90 V in
place of 1.00 V), the block deck gives -23.98 dBm at 4.25 GHz, below the
-23 dBm line and 0.02 dB inside the specification's -24 dBm. The smaller swing
at the first gate (0.64 in place of 0.74 V) slows the first inverter, so the
loss grows with frequency (-22.4 dBm at 3.75 GHz). At tt and ff the same
shift moves the power by at most 0.3 dB. A larger coupling capacitor or first
inverter would raise the input load over 5 fF, and a smaller series resistor
would push ff, -40 C over -15 dBm, so this case stays open until the ring's
real rail at ss, 105 C is known.
