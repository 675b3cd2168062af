Range run at ff_hot passes its time-out under a full CI load
=============================================================

In the clean-clone run of the lsb bench's new start (commit 8e40ff4), the range bench's run at ff_hot had not finished after its 10 minutes, so range_low and range_high gave no value at ff_hot. The planted bypass fault then had nothing to catch, because range_low already failed without it, and the macro's sign-off ended SIGNOFF FAIL.
The same run took 5.0 minutes in the previous clean-clone run. Its 150 ns slow transient and the fast one run while the command benches each keep four ngspice processes busy, so the run's span depends on what else starts at the same time.
The fix gives the range bench 30 minutes, against 45 for the longer benches. Nothing in the deck or its figures changes.
