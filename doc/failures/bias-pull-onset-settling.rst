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

``make settle-scan`` then ran the startup bench through ``signoff sim`` on this circuit, at the same codes and points, over the window of V_CTL in which PCOPY rises from 20 to 450 mV in a DC sweep, plus one step on each side.
It ran on 2026-12-25 from 21:02 UTC, 129 runs on eight cores, and its record has since been replaced by the scan of section 6.
Of the 117 runs that gave a figure, the slowest settled in 71.6 ns, at ss, 105 C, 1.26 V, code 50 and V_CTL 1.10 V, and every one was within 100 ns.
The other 12 runs gave no figure, because the halves of their final window from 150 to 200 ns differed by 1.08 to 1.96 MHz, more than the bench's 1 MHz.
They lie at 105 C just below the pull's onset: tt at 0.96 to 0.98 V (1.14 V) and 1.06 to 1.09 V (1.26 V), and ff at 1.00 to 1.03 V (1.14 V) and 1.10 V (1.26 V).
There the pair's output OUTA carries tens of nanoamperes and creeps for about 200 ns, and the pull then adds 0.2% to the frequency.
A lab run at tt, 105 C, 1.14 V, code 26 and V_CTL 0.97 V, 400 ns long, settled within 1% in 19.3 ns, and its frequency rose 2.3 MHz from the window of 150 to 200 ns to that of 350 to 400 ns.
The first pull drifts in the same way: the lab scan of section 1 gave 1.0 to 1.9 MHz between the halves of 150 to 200 ns at tt, 105 C from V_CTL 1.00 to 1.03 V (1.14 V) and 1.05 to 1.10 V (1.26 V).
These runs were listed in ``signoff/pending`` until the scan of section 6 gave a figure at every point.

5. The ramp's dip at the onset
------------------------------

The fix of section 4 cost the band bench's monotonic reading at the onset.
``signoff sim`` of the band bench on the extracted core at -40 C and 1.14 V read a smallest local gain of -0.62 GHz/V at tt, code 26, V_CTL 1.053 V and -0.57 GHz/V at ss, code 50, V_CTL 1.03 V, against at least 0.31 GHz/V with the first pull.
The all-schematic run gave -0.60 and -0.51 GHz/V at the same points.

A lab copy of the all-schematic run's ramp at tt, -40 C, 1.14 V, code 27, with VBP, PCOPY and OUTA saved, ran once with each pull.
Below the onset the pair's output OUTA carries nanoamperes and lags the ramp of 2.5 mV/ns by about 60 mV of V_CTL with either pull.
With the present pull PCOPY then stays near VSS until V_CTL 1.046 V and rises 0.3 V in 5 ns, while with the first pull it rises over 15 ns.
Over that edge the frequency fell 6.7 MHz, from 4.623 to 4.617 GHz between V_CTL 1.048 and 1.056 V, above the band, and the header gate's mean over each nanosecond rose by about 1 mV.
The edge reaches VBP through the pull's gate-drain capacitance.
The settled curve has no dip.
The settled finals of the earlier settle scan rise at every 10 mV step at both points, and a DC sweep of the schematic macro at tt, -40 C, 1.14 V, code 26 lowered VBP at every 1 mV step from V_CTL 0.9 to 1.1 V, with under 0.03 mV between the up and down sweeps.
A lab probe ran the same tt ramp once with two ideal sources added to the bias generator, 0.1 uA out of OUTA and 0.53 uA, the copy's share of it, out of PCOPY.
OUTA then followed the ramp within about 10 mV, and the smallest gain over 10 mV of V_CTL was 2.0 GHz/V.

6. Standing current
-------------------

Two NMOS sinks on the ISUM gate, 4 um long, now give the pair's output a standing current.
The first, one finger of 0.15 um, keeps about 0.2 uA in the OUTA diode at every V_CTL (0.22 uA at tt, 25 C, 1.2 V and V_CTL 0.8 V in a DC lab deck of the core and bias generator).
The second, six such fingers, takes that current's copy out again at COPYX, the copy's drain above the cascode.
Both follow ISUM, so they stop with it while EN is low.

Three placements of the second sink were tried, each with DC lab decks of the core and bias generator and lab ramps of the all-schematic macro.

1. A sink of 5.3 times the first at PCOPY sits in triode there, because PCOPY rests within 0.1 V of VSS.
   PCOPY then rested at 68 to 101 mV below the onset, where the pull's leakage at ff and 105 C lowered VBP by 3.8 mV at V_CTL 0.5 V.
   Its ramps rose at every step.
2. A sink of four units at COPYX, smaller than the copy, sent the rest of the copy into the bleeder, and PCOPY rested at 46 to 82 mV.
   Its ramps rose at every step at six band points, but the core and bias block deck's low setting (code 0, V_CTL 0.5 V) then settled in 90.9 ns at ff_wcs and 64.9 ns at ff_hot_low, against 22.3 and 21.3 ns before, from the pull's leakage with its gate raised.
   ``signoff sim`` of the startup bench gave 55.2 ns at ff_hot and V_CTL 0.5 V, against 15.6 ns before.
3. Six units at COPYX, a little more than the copy, are kept.
   Below the onset COPYX rests at 0.21 to 0.37 V, where the copy's drain conductance makes up the difference, and PCOPY rests at 0.2 to 20 mV (DC lab decks at tt, ss_cold and ff_wcs).
   The block deck's low setting settled in 23.7 ns at ff_wcs and 22.4 ns at ff_hot_low.

``signoff sim`` of the band, range, startup, trimmed and osc benches on the extracted core with the kept sinks (commit 00da417, run on 2026-12-26 from 05:37 UTC with five threads) met every row that it met before.
The band bench's smallest local gain was 0.31 GHz/V or more at all twelve band points, the least at ss, 105 C, 1.14 V at V_CTL 0.505 V, and 1.12 GHz/V at tt, -40 C, 1.14 V and 0.53 GHz/V at ss, -40 C, 1.14 V, where the ramp had dipped.
The ramp's largest gains fell at most points, because OUTA no longer lags, so the pull is read closer to its settled curve.
Inside the band they were 53.3 GHz/V at ss, -40 C, 1.14 V, 25.8 at ff, 105 C, 1.14 V, 25.5 at tt, 105 C, 1.14 V and 22.8 at ss, 105 C, 1.14 V, against 74.8, 22.8, 127.2 and 43.0 GHz/V in the clean-clone run at bb14e87.
Above the band the largest was 125.6 GHz/V at ff, -40 C, 1.14 V, against 237.1 GHz/V.
Both gain rows stay missed and listed in ``signoff/pending``.
range_high gave 5.2004 GHz at ss_cold and range_low 2.842 GHz at ff_hot, the settle row 41.7 ns at most (tt, code 32, V_CTL 1.1 V), with 16.3 ns at ff_hot and V_CTL 0.5 V, and settle_pull_onset 66.1 ns, against 69.3 ns before.
At ss, 105 C, 1.14 V with wcs passives the range bench gave 5.017 GHz at code 63 and V_CTL 1.1 V, against 5.026 GHz before, and that crossing stays listed.
The settled frequency at V_CTL 1.1 V after the trim fell at ff, 105 C, 1.14 V from 4.935 to 4.667 GHz, which keeps 0.42 GHz over band_high's 4.25 GHz.
The second sink's excess over the copy holds the pull back a little at its onset, which is the likely cause, but no run has separated it.

``make settle-scan`` then ran again on these cells, as ``benches/settle_scan.py run -j 4`` and ``report``, on 2026-12-26 from 05:37 to 07:08 UTC beside other runs (``doc/records/settle_scan.txt``).
Its windows now start where PCOPY rises 20 mV above its level at V_CTL 0.5 V, because the standing sink holds PCOPY up to 20 mV above VSS there.
All 120 runs gave a figure and settled within 1% in at most 66.1 ns, the slowest at ss, -40 C, 1.26 V, code 50 and V_CTL 1.09 V, the point of the row settle_pull_onset.
The 12 runs at 105 C that gave no figure in the earlier scan, because the pull's output crept on tens of nanoamperes, now settle: tt at 105 C and 1.14 V took 19.9 ns or less at V_CTL 0.95 to 0.98 V.
