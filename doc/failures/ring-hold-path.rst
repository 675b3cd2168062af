Ring hold state drew current through the shared rail
=====================================================

The first hold state pulled RING and NODE3 low and NODE2 high. With the three stages on one
shared RAILP, current ran from VDD through the NODE2 pull-up, the second stage's PMOS, RAILP
and the first stage's PMOS into the RING pull-down while EN was low. A review run of the ring,
bias and driver cells measured 23 to 52 uA of ring current while disabled at ss and ff, -40 C,
1.14 and 1.26 V, with NODE2 only at 0.80 to 0.89 V. The NODE2 device now has its gate on VDD
and stays off, which cuts the path and keeps the node loads equal. NODE2 is charged high by
the second stage once the rails return at enable.
