Command benches started the ring from VSS
========================================

The command benches started every run with RING at VSS. The driver's input capacitor then started with the wrong charge and its plate drifted for several nanoseconds, as the lsb bench had already found.
At ff, -40 C, 1.14 V and code 8, the 1.1 V end point of the band bench ran at 7.63 GHz and the halves of its window at 14 to 20 ns differed by 1.02 MHz, so the run failed.
RING now starts at 0.45 V, near its running mean, with the next stage's node at VSS to start the ring. In a lab run of the same netlist the halves then differed by 0.22 MHz at 1.1 V and 0.41 MHz at 0.5 V.
