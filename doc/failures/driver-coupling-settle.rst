Driver coupling node settling
=============================

Runs with 8 and 20 ns of settling before the measurement window gave ss_hot
figures that still moved by 0.6 dB and 12 % in supply current between 20 and
30 ns. A 100 ns run at ss_hot and 4 GHz showed the coupling node's mean
falling from 1.0 V to 0.23 V with a time constant near 10 ns, because the
output inverter runs in saturation and the node is held only by its output
conductance. The block deck now settles for 60 ns, and the output PMOS was
widened from 5.2u to 6.2u with the second stage's PMOS cut from 1.44u to 1.2u,
so that the settled node sits nearer VDD/2 at ss_hot.

The AC-coupled driver of the current-fed ring keeps this node, and its block deck now settles for 40 ns before the window.
