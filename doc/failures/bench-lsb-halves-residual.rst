lsb windows still miss the halves check at ff_hot and in four samples
=====================================================================

In the sign-off run on the extracted core, the lsb bench measured every code at tt, at ss_cold and in six of the ten mismatch samples, but at ff_hot and in samples 1, 7, 9 and 10 the halves of a 4.5 to 9 ns window differed by 1.04 to 1.49 MHz at 1 to 29 codes, against the 1 MHz check, so those runs gave no figure.
The same waveforms read without the check (a lab script over the run's files) give steps of 29.3 to 59.6 MHz at ff_hot and 20.7 to 46.5 MHz in the four samples, all rising, with the largest step at code 0 or 1.
The residue is the driver's self-bias and the damped supply still settling after each start from an operating point, which a 0.5 ns later window start removed at tt but not at ff_hot, where the ring's steps are largest.
Read again from the same files with the window from 6 ns to 9 ns, every code at ff_hot and in samples 1 and 9 kept its halves within 0.91 MHz and the steps moved by under 0.1 MHz, but the slowest code at ss_cold (2.17 GHz) then had fewer than eight cycles.
A window from 5.5 ns in a run of 10 ns a code, with each rail start the mean over 7 to 10 ns, then ran in a clean-clone CI run on the composite ISUM mirrors. It passed at tt, ss_cold and in samples 1 to 5, but at ff_hot codes 28 to 34 had halves of -0.85 to -1.02 MHz, and code 33 missed the check.
Read again from that run's files with the stop at 10 ns, the worst halves at ff_hot were -0.78 MHz from 6 ns, -0.65 MHz from 6.5 ns and -0.60 MHz from 7 ns, and in samples 1 to 5 they fell from up to 0.94 MHz to up to 0.79 MHz from 6.5 ns. The frequency at ff_hot's middle codes still rises slowly through the window, so a longer window alone would not help.
The fix is a window from 7 ns in a run of 11 ns a code, with each rail start the mean over 8 to 11 ns. It costs two nanoseconds a code against the run of 9 ns, about 22% of the lsb run. The slowest code, code 0 at ss_cold at 2.59 GHz, keeps ten cycles in the window.

In the next clean-clone run, stopped once its lsb runs had ended, the window from 7 ns held at tt, ss_cold, ff_hot and in samples 1 to 9, with halves of at most 0.93 MHz, but sample 10 missed the check at code 57 by 1.07 MHz.
The halves in the samples jump from code to code (in sample 1, -0.16, -0.92 and -0.55 MHz at codes 47 to 49), so this residue is not a settling that a later window removes in the same way as the drift at ff_hot.
Its source is not found. Both mismatch rows stay listed as not measured in sample 10, with the figures read from the same files without the check.
