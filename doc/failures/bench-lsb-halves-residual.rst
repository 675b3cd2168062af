lsb windows still miss the halves check at ff_hot and in four samples
=====================================================================

In the sign-off run on the extracted core, the lsb bench measured every code at tt, at ss_cold and in six of the ten mismatch samples, but at ff_hot and in samples 1, 7, 9 and 10 the halves of a 4.5 to 9 ns window differed by 1.04 to 1.49 MHz at 1 to 29 codes, against the 1 MHz check, so those runs gave no figure.
The same waveforms read without the check (a lab script over the run's files) give steps of 29.3 to 59.6 MHz at ff_hot and 20.7 to 46.5 MHz in the four samples, all rising, with the largest step at code 0 or 1.
The residue is the driver's self-bias and the damped supply still settling after each start from an operating point, which a 0.5 ns later window start removed at tt but not at ff_hot, where the ring's steps are largest.
Read again from the same files with the window from 6 ns to 9 ns, every code at ff_hot and in samples 1 and 9 kept its halves within 0.91 MHz and the steps moved by under 0.1 MHz, but the slowest code at ss_cold (2.17 GHz) then had fewer than eight cycles.
The fix is a window from 5.5 ns in a run of 10 ns a code, with each rail start taken as the mean over 7 to 10 ns. It costs one nanosecond a code, about 11% of the lsb run.
