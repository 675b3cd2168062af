lsb windows fail their halves check after a rail start
=======================================================

The lsb bench starts every code from its own operating point, where the ring sits at its balance point and its rail is far from where it oscillates.
With the rail released from there, most codes failed the 1 MHz halves check of a 3 to 8 ns window at tt, by 1 to 11 MHz, because the rail's move kicks the header gate.
Each code now starts with its rail at the mean that the code before it settled to over its last 3 ns, and code 0 runs once first to find its own.
The first try took the rail's last sample instead of its mean, and the ring's ripple on that sample still left 2 to 9 MHz between the halves.
A separate run at tt, code 32, with the rail started at its settled value gave halves within 0.6 MHz at a 5 ps step.
