lsb windows miss the halves check at ff_hot and in the samples
==============================================================

In the sign-off run on the extracted core, the lsb bench measured every code at tt, at ss_cold and in six of the ten mismatch samples, but at ff_hot and in samples 1, 7, 9 and 10 the halves of a 4.5 to 9 ns window differed by 1.04 to 1.49 MHz at 1 to 29 codes, against the 1 MHz check, so those runs gave no figure.
The same waveforms read without the check (a lab script over the run's files) give steps of 29.3 to 59.6 MHz at ff_hot and 20.7 to 46.5 MHz in the four samples, all rising, with the largest step at code 0 or 1.
The residue is the driver's self-bias and the damped supply still settling after each start from an operating point, which a 0.5 ns later window start removed at tt but not at ff_hot, where the ring's steps are largest.
Read again from the same files with the window from 6 ns to 9 ns, every code at ff_hot and in samples 1 and 9 kept its halves within 0.91 MHz and the steps moved by under 0.1 MHz, but the slowest code at ss_cold (2.17 GHz) then had fewer than eight cycles.
A window from 5.5 ns in a run of 10 ns a code, with each rail start the mean over 7 to 10 ns, then ran in a clean-clone CI run on the composite ISUM mirrors. It passed at tt, ss_cold and in samples 1 to 5, but at ff_hot codes 28 to 34 had halves of -0.85 to -1.02 MHz, and code 33 missed the check.
Read again from that run's files with the stop at 10 ns, the worst halves at ff_hot were -0.78 MHz from 6 ns, -0.65 MHz from 6.5 ns and -0.60 MHz from 7 ns, and in samples 1 to 5 they fell from up to 0.94 MHz to up to 0.79 MHz from 6.5 ns. The frequency at ff_hot's middle codes still rises slowly through the window, so a longer window alone would not help.
The fix is a window from 7 ns in a run of 11 ns a code, with each rail start the mean over 8 to 11 ns. It costs two nanoseconds a code against the run of 9 ns, about 22% of the lsb run. The slowest code, code 0 at ss_cold at 2.59 GHz, keeps ten cycles in the window.

In the next clean-clone run, stopped once its lsb runs had ended, the window from 7 ns held at tt, ss_cold, ff_hot and in samples 1 to 9, with halves of at most 0.93 MHz, but sample 10 missed the check at code 57 by 1.07 MHz.
The halves in the samples jump from code to code (in sample 1, -0.16, -0.92 and -0.55 MHz at codes 47 to 49), so this residue is not a settling that a later window removes in the same way as the drift at ff_hot.
Both mismatch rows were listed as not measured in sample 10, with the figures read from the same files without the check.

The residue has three sources, found in lab runs of the netlists from that run's folders (sample 10's codes 53 to 58 and ff_hot's code 31, one ngspice process each, with a period-by-period trace of the ring and the slow nodes).
EN's source is a ramp at 10 ns that stays at the supply when EN is not held, but its corners are breakpoints, and the shortened time step there bends the one period across 10 ns by 1.3 to 4 MHz, differently at every code.
The driver's coupling plate settles with a time constant of about 3.5 ns and its input gate with one of about 2 ns. With the rail alone started at its settled value, code 57 of sample 10 ran 7 MHz below its final frequency over 1 to 5 ns and kept drifting until 13 ns in a 60 ns lab run. Started with RING at 0 V, the input capacitor holds the wrong charge, so the gate starts about 0.4 V from its running mean and the plate is pulled 70 to 110 mV away in the first nanosecond, whatever value it starts from.
The ring's first nanosecond also pulls the rail down by about 1 mV, which kicks the header gate through its gate-drain capacitance. That node then settles through the 2 kohm series resistor with a time constant of 2 to 3 ns, so at ff_hot the frequency still rose by 1.7 MHz across a window from 5 to 9 ns with every other node started at its settled value. Started at its settled value, the header gate is kicked just the same.

The fix moves EN's ramp after the end of the lsb run, starts RING at its mean with the next stage's node at VSS to kick the ring off, and starts the plate and the gate at the previous code's means, as the rail already was. The window starts at 6 ns, where the header gate's tail has fallen under the check, in a run of 10 ns a code, one nanosecond a code shorter than before.
Read from 6 ns, an lsb run at ss_cold and ff_hot (signoff sim, on the extracted core) kept its halves within 0.11 MHz at ss_cold and 0.51 MHz at ff_hot, and gave steps of 13.2 to 29.8 MHz and 29.1 to 44.0 MHz, within 0.3 MHz of the clean-clone run at 08c80da. Those two runs took 12 and 20 minutes.
