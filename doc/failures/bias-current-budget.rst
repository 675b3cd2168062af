Bias current is over its budget at 4.25 GHz
===========================================

In the block deck at tt with code 32, the bias generator drew 67.2 uA at V_CTL 0.8 V (3.954 GHz) and 98.7 uA at 1.1 V (4.410 GHz), so about 88 uA at 4.25 GHz by interpolation, against the 80 uA budget.
The control branch carries I_CTL three times (the triode branch and two mirror copies into ISUM), and each starving diode carries 0.33 of ISUM.
This case is not fixed yet. A mirror ratio of 3 from a smaller I_CTL, or a larger ratio from the diodes to the ring's starving devices, would bring it under the budget at some cost in settling at the lowest setting.
