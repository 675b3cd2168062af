V_CTL tuning above 0.8 V is short at tt
=======================================

In the block deck at tt with code 32, the ring ran at 3.954 GHz at V_CTL 0.8 V and 4.410 GHz at 1.1 V, a step of 0.456 GHz against the 0.7 GHz target.
A DC run of the bias generator gave I_CTL of 11.4 uA and 18.9 uA at those two voltages, a ratio of only 1.65, because the triode drain falls from 0.24 V to 0.21 V as the cascode current rises.
The ring current rose from 170 uA to 196 uA only, since at 4.4 GHz the ring is near its unstarved speed of 6.57 GHz and the shared starving devices leave saturation.
The lower step (0.938 GHz from 0.5 V to 0.8 V) meets the target, and this case is not fixed yet.
A steeper control law (a larger share of I_CTL in ISUM or a higher triode drain) or a faster ring is needed to close it.
