Driver output power over the line at the fast cold corner
=========================================================

Once the chain was fast enough for ss, the first cut's 280 ohm series resistor
gave -14.2 dBm at ff, -40 C, 1.26 V and 3.75 GHz in the block deck, over the
-15 dBm line, and -17.1 dBm at tt against the -19 dBm target. An output
inverter 1.3 times wider raised ff, -40 C by 1.2 dB but ss, 105 C by only
0.3 dB, because the slow corners are limited by the chain's edges and not by
the output inverter. The rppd resistor was lengthened to 3u by 6u (about
540 ohm), which gives -16.4 dBm at ff, -40 C, -18.8 dBm at tt and -22.6 dBm at
ss, 105 C, 1.14 V and 4.25 GHz.
