Driver output power at the slow corners
=======================================

The block deck (benches/blocks/driver.sp) gives -19.4 dBm at tt and 4.0 GHz but
falls below the specification's -24 dBm at ss_cold and ss_hot, where the sized
driver reaches only -25.3 to -28.8 dBm over 3.75 to 4.25 GHz. Driving the
output inverter's gate from an ideal pulse with 20 ps edges at ss_hot gives
-21.4 dBm, so about 4 dB of the loss is the chain and not the output inverter.
The first inverter is fixed at 0.3u/0.6u to match the ring's dummies, and two
more stages cannot taper from it to the output inverter fast enough at ss for
4.25 GHz. Doubling the first inverter to 0.6u/1.2u raised ss_hot from -26.3 to
-24.0 dBm in a 12 ns sizing run. The fix needs a larger first inverter with
matching ring dummies, or a fourth stage, which both lie outside this block,
so this case stays open.

The AC-coupled driver of the current-fed ring closes this case: with its larger first stage, the driver block deck gives -22.57 dBm at ss, 105 C, 1.14 V and 4.25 GHz.
