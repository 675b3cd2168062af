lsb windows still miss the halves check at ff_hot and in four samples
=====================================================================

In the sign-off run on the extracted core, the lsb bench measured every code at tt, at ss_cold and in six of the ten mismatch samples, but at ff_hot and in samples 1, 7, 9 and 10 the halves of a 4.5 to 9 ns window differed by 1.04 to 1.49 MHz at 1 to 29 codes, against the 1 MHz check, so those runs gave no figure.
The same waveforms read without the check (a lab script over the run's files) give steps of 29.3 to 59.6 MHz at ff_hot and 20.7 to 46.5 MHz in the four samples, all rising, with the largest step at code 0 or 1.
The residue is the driver's self-bias and the damped supply still settling after each start from an operating point, which a 0.5 ns later window start removed at tt but not at ff_hot, where the ring's steps are largest.
The fix is a later window start or a faster driver self-bias, either of which costs run time or standby current, and it is not made yet.
