The clean-clone CI ran past its two hours
=========================================

The clean-clone CI run of commit 53e9093 did not finish within CI's limit of 120 minutes.
Its log ends in the macro's spec report, so every bench had run, and the drawn core's sign-off had not.
The clean-clone run of 8cb1aeb, before the longer top-of-range windows and the reference detector, took 78 minutes.

The time goes into the PSP transistor model.
A profile of the osc deck at tt put 59% of ngspice's time in the model's evaluation and 14% more in the maths library that it calls.
Three changes to the solver were tried in lab runs of the same deck, and none helped.

1. The KLU solver ran 16% slower than ngspice's default Sparse 1.3.
2. A 10 ps step in place of 5 ps ran slower, 280 s against 177 s for nine lsb codes, and one of its windows failed the 1 MHz halves check. A ramp ran 155 s against 97 s.
3. Shorter lsb runs, 7 ns a code read from 4 ns, held the steps of codes 28 to 36 at tt within 0.2 MHz. The stored records of the 8cb1aeb run show that at ff_hot the middle codes' halves then reach 1.19 MHz, and at ss_cold the lowest codes hold 7 cycles in a 3 ns window, under the check's 8. The lsb runs keep 10 ns a code.

Fix: the benches drop the extracted core's idle transistors.
The core's 52 array dummies each have drain, gate, source and bulk on one net, so they carry no current and hold no charge between different nets.
In a lab run of 4 ns of the osc deck at tt, the netlist without them ran in 10.3 and 11.9 s against 15.4 and 17.3 s, and over the whole 16 ns deck the ring's waveform moved by at most 1.05 uV.
The command benches write the netlist without them into their run folder, and the deck benches lsb, startup and range run through benches/run_deck.py, which does the same.
The dummies stay in the layout and in the netlist that lvs compares.

The startup bench also runs 200 ns in place of 300 ns and reads its final frequency from 150 ns, seven times the 20 ns of the slowest node after enable.

The clean-clone run at 5786621, with these changes, took 97 minutes (5828 s) on 8 cores, 85 of them in the macro's spec check and 10 in the planted faults.
Its benches took 586 CPU minutes with all 8 cores busy: lsb 230, band 174, trimmed 125, startup 24 and pushing 17.
The longer windows at the top of V_CTL and the reruns of unsettled settings added to it, so the run is still over the 80-minute line, and that stays listed.

Second fix: runs without mismatch merge identical parallel transistors.
The core's DAC units, header fingers and ring devices sit in groups that share model, size and all four nets, 117 devices in all after the dummies go.
In a run at a corner without mismatch each group becomes one device with m equal to its count, whose currents and charges add exactly (spice.merged_parallel).
A lab run of six lsb codes at tt ran in 60.7 s against 98.2 s, with the same frequencies to 1 kHz.
A run with mismatch keeps every unit, because each unit draws its own deviation, so the lsb samples at tt gain nothing from it.

The clean-clone run at 2563ce6, with the merged units, the lsb reruns and the shunt option of ``doc/failures/bench-merged-op.rst``, took 65 minutes (3919 s) on 8 cores, 61 of them in the macro's spec check and 3 in the planted faults.
Its benches took 445 CPU minutes: lsb 225, band 110, trimmed 73, startup 16 and pushing 9.
The lsb runs in the ten mismatch samples took 16 to 20 minutes each, since they keep every unit, against 9 to 18 minutes at the three corners.
The run is within the 80-minute line. The aim of 360 CPU minutes and the plan's 8 CPU minutes for an lsb run stay missed and listed.
