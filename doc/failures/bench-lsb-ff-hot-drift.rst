The lsb bench at ff_hot drifts through its window again
=======================================================

A lab run of the lsb bench at ff_hot (signoff sim, extracted core) on the netlist of this commit failed the 1 MHz halves check of its window from 6 to 10 ns.
Codes 25 to 31 read 1.15 to 1.62 MHz between the halves, the second half the faster, and codes 21 to 36 read over 0.5 MHz.
The clean-clone run of 8cb1aeb held every code there within 0.57 MHz.
The same run with the drain reference's 16u/2u sinks read up to 2.45 MHz.

A lab trace of code 27 alone, 30 ns from its operating point, read the ring's frequency over ten cycles at 10, 14, 20 and 27 ns.
With 16u/2u sinks it fell 3.9 MHz from 10 to 27 ns, while the triode drain reference VRES and IAUX fell by 1.3 and 1.7 mV and every other bias node moved by under 0.5 mV.
The first cut's 4u/0.5u sinks and 2u/0.5u copies fell 0.3 MHz, 8u/1u sinks 1.4 MHz, 16u/1u sinks 2.4 MHz and 32u/1u sinks 3.1 MHz.
The same trace with the driver's header taken out fell by the same 1.4 MHz, so the header is not the cause.
The drain reference's loop therefore sets most of the tail, and the larger its sink pair the slower the tail.

Fix so far: the sinks are 8u/1u, which cut the drift and still halve the first cut's drain spread (4.79% against 7.59% at V_CTL 1.1 V in 30 draws at ss, 105 C, 1.26 V, make drain-mismatch).
It does not close the lsb bench at ff_hot, where the tail inside the lsb run's window still reaches 1.62 MHz, and the lsb rows stay listed as not measured there.
Open: what else moved between 8cb1aeb and this commit, since the first cut's sizes drifted only 0.3 MHz in the trace from an operating point, and whether the lsb bench should start VRES and IAUX at the last code's means, as it starts the rail.

Two starts were then tried in lab runs of codes 24 to 30 at ff_hot, on the netlist with its parallel units merged.
Starting VRES, IAUX and the sink gate at the last code's means, after an operating point for the first code, left the halves at 0.97 to 1.58 MHz against 0.80 to 1.62 MHz without them.
Taking every mean over whole cycles of the ring, from its first to its last rise in the averaging window, left them at 0.99 to 1.60 MHz.
A 30 ns trace of code 27, started as the bench starts it, rose 6 MHz from 4 to 12 ns and then held within 0.5 MHz to 28 ns, and its window from 10 to 14 ns had halves 0.18 MHz apart.
The drift is therefore the settling of the start itself, over about 8 ns, and not a slow tail.

Fix: a code whose window from 6 ns fails the halves check runs again (benches/lsb_again.sp, through run_deck.py) for 16 ns from its own logged means, and is read from 10 ns.
The halves check still judges the longer run's window.
In a lab signoff sim run of lsb at ff_hot, codes 25 to 31 ran again, every window passed, and the bench gave steps of 28.58 to 43.56 MHz, all rising.
The reruns took 3.6 of the run's 17.3 minutes.
The clean-clone run at 2563ce6 ran codes 25 to 31 at ff_hot again in the same way, and the lsb rows were met there with steps of 28.6 to 43.5 MHz.
