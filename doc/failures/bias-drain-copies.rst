Triode drain reference spread by two single-device copies
=========================================================

The rppd string under the replica diode carries IAUX plus the difference of two copies of half of I_CTL, one into the replica and one into the sink diode, and the sink pair below it returns its half.
In the first cut each copy was one 2u/0.5u PMOS and each sink one 4u/0.5u NMOS.
The sinks run near weak inversion with their drain at about 0.2 V, so a small threshold offset between them moves their current by several percent, and every microampere of error flows in the 100 kohm string.
The drain block deck (``benches/blocks/drain.sp``, the bias generator with the core's reference and auxiliary units on their common gate, 20 uA of DAC current and the header gate on a resistor) was run in 30 mismatch draws at ss, 105 C and 1.26 V by ``python3 benches/drain_mismatch.py``.
The first cut's triode drain spread by 3.37%, 6.05% and 7.59% (one sigma) at V_CTL 0.5, 0.8 and 1.1 V about its means of 0.289, 0.273 and 0.274 V.
Lab runs of a deck like it, with one device group enlarged at a time, showed the sink pair as the main part and the copies and the replica as smaller ones.
A cascode that held the sink diode's drain at the sink's own drain voltage made the spread worse in a lab run, because its own offset added to the pair's.

Fix: the sink pair is 16u/2u in two fingers (32 um2 each) and both copies are 4u/1u (4 um2).
The first cut's short sinks took out less than the copy gave, because the sink's drain sat 0.2 V below its diode's, and that residue shaped the drain's law over V_CTL.
The long sinks take out the copy's current, so the sink copy is made 5% narrower than the replica copy, which puts the drain within about 1% of the first cut's at tt, ss_cold and ff_hot (0.250, 0.244 and 0.250 V at tt for 0.5, 0.8 and 1.1 V, drain block deck).
The same 30 draws then give 2.36%, 3.22% and 3.80%.
Enable to settled frequency in the startup bench on the schematic (lab runs) was 69.0 ns at tt and V_CTL 1.1 V against 73.3 ns for the first cut, 31.4 ns at ss_cold and 58.4 ns at ff_hot, so the larger sink gates do not slow the start.
The band bench in ten mismatch samples at ss, 105 C, 1.14 and 1.26 V is recorded in the crossing runs.

The 16u/2u sinks slowed the drain reference's loop, so that the lsb bench at ff_hot failed its halves check at 25 codes (``doc/failures/bench-lsb-ff-hot-drift.rst``).
The sinks are now 8u/1u in one finger, with both copies kept at 4u/1u and the sink copy 5% narrower.
The same 30 draws give 2.61%, 3.93% and 4.79% about means of 0.291, 0.274 and 0.277 V, within 1% of the first cut's means.
The band bench in mismatch samples recorded in the crossing runs ran with the 16u/2u sinks and has not been run again.
