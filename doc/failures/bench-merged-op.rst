An operating point of the band bench ran for over 24 minutes
=============================================================

A clean-clone CI run of commit 3ffff77 was stopped after 29 minutes.
The band bench's end-point run at ss_cold, -40 C, 1.26 V, code 50 and V_CTL 0.5 V had then run for 24 minutes, against 0.8 minutes in the run at 5786621.
Its operating point had failed dynamic gmin stepping, true gmin stepping and source stepping, and ngspice had fallen back to its transient operating point.

The same deck cut to 3 ns was run again in the lab.
On the netlist without the idle dummies and without merged units its operating point converged at once, and the deck ran in 13.5 s.
With only the DAC units merged, or only the header fingers, or all but the ring's and header's devices, it also converged.
With all 117 parallel devices merged it failed as in the CI run.
The operating point of the held ring sits at the ring's metastable point, and whether Newton's method reaches it from the deck's initial conditions changes with small changes of the matrix, such as the per-device gmin that merging removes.

Fix: benches/macro.spice keeps 1 Tohm from every node to ground (.option rshunt=1e12), as the noref deck already did.
With it the failing deck converged by source stepping and ran in 9.2 s.
A lab sweep of transient operating points on the merged netlist with the option, at tt, ss_cold and ff_hot, at -40, 25 and 105 C, at 1.14, 1.2 and 1.26 V, at V_CTL 0.5, 0.8 and 1.1 V and at codes 0, 8, 26, 32, 50 and 63, converged at all 486 points without the transient fallback.
The shunt draws at most 1.3 pA a node.
