Driver chain too slow for the ring's reduced swing
==================================================

With the ring stand-in of the block deck (a ring stage on a rail of 1.05 V at
ss_cold) and a first sizing with a small chain behind a 14 fF coupling
capacitor (first inverter 0.6u/0.9u, second 1.6u/2.4u), `python3 -m figring.spice
benches/blocks/driver.sp --corner ss_cold` gave -27.1 dBm at 4.0 GHz and
-30.9 dBm at 4.25 GHz, with 59.5% duty at the second stage. The second stage
swung only from 0.34 to 1.04 V, so the output PMOS never turned fully on and
the plate walked down to 0.1 V. The first inverter, with 0.88 V at its gate,
could not charge the second stage's gates within a half period. The first
inverter was raised to 1.2u/1.8u in two fingers behind 19 fF and the second to
2.2u/3.3u in four fingers. IN then sees 4.5 fF at tt, and ss_cold gives
-21.7 dBm and 51.0% duty at 4.25 GHz.
