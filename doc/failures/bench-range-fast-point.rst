The range bench's fast point drifts at ff_hot
============================================

With the top-end pull, code 63 at V_CTL 1.1 V runs near 8.6 GHz at ff_hot, and the pull's mirror gate settles with a time constant of about 15 ns.
The range bench read its fast point at 10 to 16 ns, and the halves of that window differed by 4.09 MHz, so the run failed.
The fast point now runs 50 ns and is read from 38 ns. A lab run of the schematic at ff_hot moved 0.5 MHz from 44 to 52 ns.
On the extracted core the same window still differed by 2.62 MHz in the clean-clone CI run of commit 8cb1aeb, so the fast point now runs 74 ns and is read from 62 ns (``bias-pull-settling.rst``).
