Enable settling misses 100 ns where the top-end pull begins to conduct
======================================================================

The settle row was met at code 32 with V_CTL at 0.5 and 1.1 V, where the top-end pull is either off or fully on.
At the trimmed code and a V_CTL where the pull begins to conduct, the frequency took longer than 100 ns to settle within 1% after EN.
At tt, -40 C, 1.14 V, code 26 and V_CTL 1.01 V it settled 109.5 ns after EN, and the ring crept up by 3% for 100 ns after it had started.

1. Scan of the first pull
-------------------------

A lab deck ran the whole macro as the startup bench does, on the netlist that signoff extracts (core extracted, the other blocks as schematics, idle dummies dropped and parallel units merged), with the bench's pin drives and EN rising at 10 ns.
It ran for 260 ns, and the final frequency was read from 210 to 260 ns.
It scanned V_CTL in steps of 10 mV through the pull's onset at each process's trimmed code (26 at tt, 50 at ss with wcs passives, 8 at ff with bcs passives), at -40 and 105 C with 1.14 and 1.26 V.
The slowest V_CTL of each point is given below.

.. list-table::
   :header-rows: 1

   * - Point
     - Slowest V_CTL
     - Final frequency
     - Settle
   * - tt, -40 C, 1.14 V
     - 1.01 V
     - 4.732 GHz
     - 109.5 ns
   * - tt, -40 C, 1.26 V
     - 1.05 V
     - 5.147 GHz
     - 13.6 ns
   * - tt, 105 C, 1.14 V
     - 1.03 V
     - 4.661 GHz
     - 94.3 ns
   * - tt, 105 C, 1.26 V
     - 1.10 V
     - 4.665 GHz
     - 78.1 ns
   * - ss, -40 C, 1.14 V
     - 0.99 V
     - 4.258 GHz
     - 131.1 ns
   * - ss, -40 C, 1.26 V
     - 1.09 V
     - 5.186 GHz
     - 136.9 ns
   * - ss, 105 C, 1.14 V
     - 1.00 V
     - 4.247 GHz
     - 97.3 ns
   * - ss, 105 C, 1.26 V
     - 1.10 V
     - 4.851 GHz
     - 99.1 ns
   * - ff, -40 C, 1.14 V
     - 1.04 V
     - 5.295 GHz
     - 93.3 ns
   * - ff, -40 C, 1.26 V
     - 1.06 V
     - 5.393 GHz
     - 15.1 ns
   * - ff, 105 C, 1.14 V
     - 1.06 V
     - 4.747 GHz
     - 79.9 ns
   * - ff, 105 C, 1.26 V
     - 1.10 V
     - 4.636 GHz
     - 61.8 ns

The worst case, ss at -40 C and 1.26 V with code 50 and V_CTL 1.09 V, became the row settle_pull_onset in ``signoff/figring.toml``.
On this circuit ``signoff sim`` of that row gave no figure, because the startup bench's final window from 150 to 200 ns failed its halves check by 19.5 MHz.

2. Cause
--------

The slow node was PCOPY, the gate of the pull's sink on VBP.
Where the pull begins to conduct, the pair's output OUTA carries about 0.3 uA and the copy into PCOPY about 0.6 uA, most of it through the 410 kohm bleeder, which then set the node's conductance.
The 30u/0.5u pull device loaded the node.
At EN the header gate falls from VDD to its running level and OUTA falls by about 0.3 V, and through the gate-drain capacitance of the pull and of the copy these pushed PCOPY 85 to 100 mV below VSS.
PCOPY then climbed 0.3 to 0.4 V on that fraction of a microampere, and its rise fed back onto OUTA through the copy's gate-drain capacitance, so that OUTA crept by a few millivolts for 100 ns.
In the case of tt, -40 C and 1.14 V PCOPY crossed VSS 26 ns after EN and then rose with a time constant near 27 ns, while the drain reference, ISUM, the pair's tail and the knee were within 0.3 mV of their final values 20 ns after EN (lab deck with the ring stopped, section 3).
The pull's current follows PCOPY exponentially, so PCOPY had to come within about 8 mV of its final value before the frequency held 1%.

3. Attempts
-----------

Candidates were screened with a lab deck of the same netlist in which the ring is stopped and the header runs into a fixed rail of 0.3 V.
The last time its current lay 2% from its final value followed the whole macro's settle time within about 15 ns on the first pull.
Each candidate was then run on the whole macro.

1. The copy alone three times larger (24u), with the diode three times wider and the bleeder at a third, keeps the pull's DC law.
   At tt, -40 C, 1.14 V, code 26 and V_CTL 1.01 V it settled in 96.5 ns against 109.5 ns, because the larger copy's gate and gate-drain capacitance slowed OUTA, which crept for 60 ns.
2. The same copy current from a 2u diode and a 12u copy left OUTA fast, but OUTA then sat about 20 mV lower.
   At the top of V_CTL the pair's input device sits at the edge of triode at ss_cold, so the pull weakened there, and code 63 at V_CTL 1.1 V, ss, -40 C and 1.14 V fell from 5.178 to 5.144 GHz in lab runs read from 70 to 110 ns.
3. The pair's tail doubled, with the copy six times the first, gave 5.057 GHz at that point, below range_high's 5.1 GHz.
4. The mirror of section 4 with a 16u pull and a 155 kohm bleeder settled in 54.0 to 57.5 ns at the three cases of the attempts, but its 0.25 um diode needs about 40 mV more gate voltage than the 0.5 um one, so the bleeder took a larger share of the copy.
   The pull then began about 10 mV higher in V_CTL and lowered the header gate by 10 to 20% less at V_CTL 1.1 V, and code 63 at ss, -40 C and 1.14 V reached 5.194 GHz in ``signoff sim`` of the range bench.

4. Fix
------

The pull's mirror now runs on about 2.7 times the current at its onset, and its nodes carry less capacitance, while its DC law stays close to the first pull's.

* The copy ratio is 5.3 (3u diode, 16u copy) in place of 2, the diode is 0.71u by 0.25u and the bleeder 180 kohm, and the pull device is 18u by 0.25u, a third of the former gate area.
  The mirror's gain into the pull is about 135, and the bleeder allows for the short diode's higher gate voltage.
* A PMOS cascode with its gate at VSS sits between the copy and PCOPY, so that PCOPY's rise no longer reaches OUTA.
* The pair's devices are 2u wide in place of 4u, which lowers their sources and gives OUTA back the headroom that the narrower diode takes, so the pull holds its strength at the top of V_CTL.

DC sweeps of the macro compare the two pulls at V_CTL 1.1 V, as the voltage across the series resistor to the header gate.
They gave 219 against 220 mV at ss, 105 C, 1.14 V, code 63, 235 against 231 mV at tt, -40 C, 1.14 V, code 26, 312 against 321 mV at ss, -40 C, 1.14 V, code 50, 126 against 123 mV at ff, -40 C, 1.14 V, code 8, 68 against 79 mV at tt, 105 C, 1.14 V, code 26, and 39 against 29 mV at ss, -40 C, 1.26 V, code 50.
The pull's leakage at ff, 105 C, 1.26 V, code 0 and V_CTL 0.5 V fell from 1.2 to 0.4 mV across the series resistor, because the pull device is narrower.

Whole-macro lab runs, read as in section 1, gave 69.2 ns at ss, -40 C, 1.14 V, code 50, V_CTL 0.99 V (131.1 ns before), 68.9 ns at ss, -40 C, 1.26 V, V_CTL 1.09 V (136.9 ns), 66.6 ns at ss, 105 C, 1.14 V, V_CTL 1.00 V (97.3 ns) and 57.8 ns at tt, -40 C, 1.14 V, code 26, V_CTL 1.02 V (106.9 ns).
``signoff sim`` of the range bench gave 5.2025 GHz at ss_cold, code 63 and V_CTL 1.1 V, and the swapped-pair fault (tests/faults/pull_inputs_swapped.patch, applied to a copy) gave 5.055 GHz there.
At ss, 105 C, 1.14 V the same setting gave 5.026 GHz with either pull, below range_high's 5.1 GHz. That crossing is listed in ``signoff/pending`` and was not mended here.

``make settle-scan`` then ran the startup bench through ``signoff sim`` on this circuit, at the same codes and points, over the window of V_CTL in which PCOPY rises from 20 to 450 mV in a DC sweep, plus one step on each side (``doc/records/settle_scan.txt``).
It ran on 2026-12-25 from 21:02 UTC, 129 runs on eight cores.
Of the 117 runs that gave a figure, the slowest settled in 71.6 ns, at ss, 105 C, 1.26 V, code 50 and V_CTL 1.10 V, and every one was within 100 ns.
The other 12 runs gave no figure, because the halves of their final window from 150 to 200 ns differed by 1.08 to 1.96 MHz, more than the bench's 1 MHz.
They lie at 105 C just below the pull's onset: tt at 0.96 to 0.98 V (1.14 V) and 1.06 to 1.09 V (1.26 V), and ff at 1.00 to 1.03 V (1.14 V) and 1.10 V (1.26 V).
There the pair's output OUTA carries tens of nanoamperes and creeps for about 200 ns, and the pull then adds 0.2% to the frequency.
A lab run at tt, 105 C, 1.14 V, code 26 and V_CTL 0.97 V, 400 ns long, settled within 1% in 19.3 ns, and its frequency rose 2.3 MHz from the window of 150 to 200 ns to that of 350 to 400 ns.
The first pull drifts in the same way: the lab scan of section 1 gave 1.0 to 1.9 MHz between the halves of 150 to 200 ns at tt, 105 C from V_CTL 1.00 to 1.03 V (1.14 V) and 1.05 to 1.10 V (1.26 V).
These runs stay listed in ``signoff/pending`` as settle-scan-hot-drift.

5. Open: the ramp's dip at the onset
------------------------------------

The fix costs the band bench's monotonic reading at the onset.
``signoff sim`` of the band bench on the extracted core at -40 C and 1.14 V read a smallest local gain of -0.62 GHz/V at tt, code 26, V_CTL 1.053 V and -0.57 GHz/V at ss, code 50, V_CTL 1.03 V, against at least 0.31 GHz/V with the first pull.
The all-schematic run gave -0.60 and -0.51 GHz/V at the same points.

A lab copy of the all-schematic run's ramp at tt, -40 C, 1.14 V, code 27, with VBP, PCOPY and OUTA saved, ran once with each pull.
Below the onset the pair's output OUTA carries nanoamperes and lags the ramp of 2.5 mV/ns by about 60 mV of V_CTL with either pull.
With the present pull PCOPY then stays near VSS until V_CTL 1.046 V and rises 0.3 V in 5 ns, while with the first pull it rises over 15 ns.
Over that edge the frequency fell 6.7 MHz, from 4.623 to 4.617 GHz between V_CTL 1.048 and 1.056 V, above the band, and the header gate's mean over each nanosecond rose by about 1 mV.
The edge reaches VBP through the pull's gate-drain capacitance.

The settled curve has no dip.
The settled finals of ``make settle-scan`` rise at every 10 mV step at both points, and a DC sweep of the schematic macro at tt, -40 C, 1.14 V, code 26 lowered VBP at every 1 mV step from V_CTL 0.9 to 1.1 V, with under 0.03 mV between the up and down sweeps.
A standing current in the OUTA diode, which keeps OUTA off nanoamperes below the onset, is the candidate fix.
A lab probe of it ran the same tt ramp once with two ideal sources added to the bias generator, 0.1 uA out of OUTA and 0.53 uA, the copy's share of it, out of PCOPY.
OUTA then followed the ramp within about 10 mV of its DC value, the frequency rose at every 10 mV step, and the smallest gain over 10 mV of V_CTL was 2.0 GHz/V against -0.68 GHz/V without the sources, with the largest at 76.6 against 124.3 GHz/V.
No circuit for those currents has been drawn or run yet, so the row stays listed in ``signoff/pending``.
