.. ==============================================================================
.. crossings.rst
.. Block and macro runs at the crossed corners
.. ==============================================================================

figring crossing runs
=====================

1. Scope
--------

Before the corners count as closed, each block's shortest bench runs once outside CI at the
crossings of process, temperature, supply and passives that the specification's ranges allow.
This record gives those runs. They were made from 2026-12-23 to 2026-12-26, one ngspice
thread a run and at most three runs at a time, five in the mismatch run of section 7. The runs
are records and not sign-off. No ``signoff run`` and no ``.ci/run`` was made for them, and the
lsb, startup, trimmed, pushing, osc and standby benches were not run at any crossing.

The figures of sections 2 and 5 come from the present cells (commit 00da417). Those of
sections 6 and 7 come from cells whose bias generator had the first pull mirror of
``doc/failures/bias-pull-onset-settling.rst``, and those of sections 3 and 4 from the cells of
commit edf4ce9, whose DAC and driver are the present ones. Runs made on earlier cells are named
where they are used and give no figure in the tables.

The block decks use the schematics of ``cells/``. The whole-macro runs through ``signoff sim``
use the schematics of the DAC, bias and driver and the core extracted from its layout
(``build/gds/figring_core.gds``), which ``signoff`` extracted and matched to its schematic by
LVS before each run.

The six crossings are listed below, as ``figring/spice.py`` and
``signoff/crossings/figring.toml`` give them. Both agree on process, supply, temperature,
resistors and capacitors.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.14 V
     - 105 C
     - wcs
   * - ff_cold
     - ff
     - 1.26 V
     - -40 C
     - bcs
   * - ff_hot_low
     - ff
     - 1.14 V
     - 105 C
     - bcs
   * - ss_cold_high
     - ss
     - 1.26 V
     - -40 C
     - wcs
   * - ss_bcs
     - ss
     - 1.14 V
     - -40 C
     - bcs
   * - ff_wcs
     - ff
     - 1.26 V
     - 105 C
     - wcs

The HBT card differs between the two files at ss_bcs and ff_wcs. The macro has no HBT, so the
difference moves no figure.

2. Core and bias block deck
---------------------------

2.1 Runs
~~~~~~~~

The deck ``benches/blocks/core_bias.sp`` runs the core and the bias generator with an ideal
current source in place of the DAC's steering, at three settings. The main setting is code 32
at V_CTL 0.8 V, the low setting code 0 at 0.5 V and the high setting code 63 at 1.1 V. The bias
generator of these runs has the pull mirror of ``doc/failures/bias-pull-onset-settling.rst``
(copy ratio 5.3, 0.25 um pull, cascoded copy) with the standing current of section 6 of that
note, the reference detector's enable and the 8u/1u drain reference sinks. Each crossing ran
once on 2026-12-26, ff_wcs and ff_hot_low from 05:27 UTC beside two lab ramps, ss_hot,
ff_cold and ss_cold_high from 05:37 UTC and ss_bcs from 05:48 UTC, beside a ``signoff sim``
run of five threads and the settle scan's four, with

.. code-block:: none

   python3 -m figring.spice benches/blocks/core_bias.sp --corner NAME

The earlier runs of this deck, on the earlier pull mirrors and on the bypass comparator, are no
longer given here.

2.2 Frequency
~~~~~~~~~~~~~

The frequencies at the three settings are given below. The low and high settings are those of
the range rows, so each is set against the row's limit. These are block figures with an ideal
DAC current and the core's schematic, and they do not stand for the rows, which the range
bench judges on the whole macro. The last column gives the difference between the halves of
the high setting's window.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Main
     - Low
     - Low, at most 3.1 GHz
     - High
     - High, at least 5.1 GHz
     - High, halves
   * - ss_hot
     - 3.489 GHz
     - 1.853 GHz
     - met
     - 5.153 GHz
     - met
     - 0.03 MHz
   * - ff_cold
     - 5.023 GHz
     - 2.455 GHz
     - met
     - 6.884 GHz
     - met
     - 4.62 MHz
   * - ff_hot_low
     - 4.550 GHz
     - 2.697 GHz
     - met
     - 7.654 GHz
     - met
     - 0.07 MHz
   * - ss_cold_high
     - 3.760 GHz
     - 1.581 GHz
     - met
     - 6.237 GHz
     - met
     - 8.61 MHz
   * - ss_bcs
     - 3.473 GHz
     - 1.523 GHz
     - met
     - 5.154 GHz
     - met
     - 0.07 MHz
   * - ff_wcs
     - 4.773 GHz
     - 2.785 GHz
     - met
     - 8.758 GHz
     - met
     - 0.00 MHz

The main and low windows' halves agreed within 0.1 MHz. The high setting's window, from 55 to
60 ns, is still moving at ss_cold_high (8.6 MHz between its halves) and at ff_cold
(4.6 MHz), so its figure there is not the settled frequency. The deck prints the halves and
does not check them. At ss_bcs the high setting gives 5.154 GHz, against 5.188 GHz in this
deck's run on the same mirror without the standing current (2026-12-25 from 23:25 UTC).

2.3 Currents and settling
~~~~~~~~~~~~~~~~~~~~~~~~~

The ring and bias currents, V(ISUM) and the settling time are given below. I_ring is the
header current and I_bias the bias generator's supply current, which includes the floor and
the pull. The DAC unit array drew 47.4 to 47.7 uA from the core's supply at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - I_ring low, main, high
     - I_bias main
     - V(ISUM) low, main, high
     - Settling low, main, high
   * - ss_hot
     - 99, 228, 393 uA
     - 88.6 uA
     - 0.311, 0.364, 0.396 V
     - 30.8, 15.3, 22.0 ns
   * - ff_cold
     - 136, 345, 532 uA
     - 149.2 uA
     - 0.325, 0.369, 0.394 V
     - 23.7, 11.8, 39.9 ns
   * - ff_hot_low
     - 133, 276, 601 uA
     - 102.3 uA
     - 0.217, 0.265, 0.294 V
     - 22.4, 16.0, 18.5 ns
   * - ss_cold_high
     - 91, 267, 524 uA
     - 114.9 uA
     - 0.414, 0.462, 0.491 V
     - 32.5, 15.8, 44.2 ns
   * - ss_bcs
     - 86, 239, 400 uA
     - 109.2 uA
     - 0.414, 0.460, 0.488 V
     - 32.9, 15.1, 25.9 ns
   * - ff_wcs
     - 141, 299, 751 uA
     - 108.9 uA
     - 0.218, 0.268, 0.297 V
     - 23.7, 12.3, 28.2 ns

Settling is the time from EN to the last cycle outside 1% of the window's frequency. V(ISUM)
stays below 0.6 V at every crossing. The settling figures of the high setting at
ss_cold_high and ff_cold are read against a window that is still moving, as 2.2 says.

3. Trim DAC block deck
----------------------

3.1 Runs
~~~~~~~~

The deck ``benches/blocks/dac.sp`` sweeps all 64 codes with EN high, checks the headroom at
code 63 with ISUM pinned at 0.3 and 0.6 V, and runs the enable transient at code 32. Each
crossing ran once, at ss_hot from 04:22 UTC and at the others from 04:44 UTC:

.. code-block:: none

   python3 -m figring.spice benches/blocks/dac.sp --corner NAME --out build/crossings/dac.NAME

The deck of commit 1b86473 stopped at ngspice's netlist check, with ``Too few parameters for
subcircuit type "figring_dac" (instance: xxdut)``, because the DAC now takes the group drains
NR, NF and N0 to N5 as ports and its unit sources live in ``cells/figring_core.spice``. The
deck now places figring_core beside figring_dac with the ring held (ENB high, VBP at VDD), and
takes the unit margins from the units in the core. The supply current therefore includes the
held ring's leakage through the header. The changed deck is the one of commit 7637457.

3.2 Figures
~~~~~~~~~~~

The unit, the DAC current, the steps and the saturation margins are given below. Steps are in
units of I(IREF)/20. The margins are VSD less the model's saturation voltage at code 63 with
ISUM pinned at 0.6 V, the least of the D5, D0, floor and reference units and the least of the
D5, D0 and floor cascodes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Unit
     - I_DAC code 0, 32, 63
     - Step
     - Unit margin
     - Cascode margin
     - Supply current
   * - ss_hot
     - 0.528 uA
     - 4.22, 21.12, 37.49 uA
     - 0.9999 to 1.0002
     - 130 mV
     - -16 mV
     - 50.7 uA
   * - ff_cold
     - 0.538 uA
     - 4.30, 21.51, 38.19 uA
     - 0.9999 to 1.0007
     - 105 mV
     - 259 mV
     - 51.7 uA
   * - ff_hot_low
     - 0.533 uA
     - 4.27, 21.34, 37.89 uA
     - 1.0001 to 1.0007
     - 137 mV
     - -4 mV
     - 51.4 uA
   * - ss_cold_high
     - 0.533 uA
     - 4.26, 21.30, 37.81 uA
     - 0.9999 to 1.0002
     - 100 mV
     - 237 mV
     - 51.2 uA
   * - ss_bcs
     - 0.527 uA
     - 4.21, 21.06, 37.39 uA
     - 0.9997 to 1.0000
     - 89 mV
     - 130 mV
     - 50.6 uA
   * - ff_wcs
     - 0.539 uA
     - 4.32, 21.58, 38.31 uA
     - 1.0002 to 1.0008
     - 150 mV
     - 102 mV
     - 52.0 uA

The units stay saturated at every crossing. The bit cascodes leave saturation at the two hot
crossings with 1.14 V, as ``doc/failures/dac-cascode-hot.rst`` describes for ss_hot, yet
I_DAC at code 63 moves by 0.021% at ss_hot and 0.024% at ff_hot_low between ISUM at 0.3 and
0.6 V. IAUX is 2.13 to 2.20 uA. At code 32 the DAC current is within 0.04% of its final value
20 ns after EN at every crossing.

The DAC deck ran again at all six crossings in a batch of 2026-12-25 from 01:35 UTC, through
``make crossings`` in a clone of commit 2563ce6, on cells whose DAC is unchanged. It gave the figures of the table above to the digits shown,
except the largest step at ss_hot, 1.0001 against 1.0002.

4. Output driver block deck
---------------------------

4.1 Runs
~~~~~~~~

The deck ``benches/blocks/driver.sp`` runs the driver from a ring stand-in at 3.75, 4.0 and
4.25 GHz into the antenna model. It ran once at each crossing in the batch of 2026-12-25 from
01:35 UTC of section 3.2, on the driver of commit 2563ce6, whose first inverter is cut from
VDD by a header while EN is low:

.. code-block:: none

   python3 -m figring.spice benches/blocks/driver.sp --corner NAME

The deck's ring stand-in sets its rail from process and temperature only, so the rail does not
follow the crossing's supply. It was 1004 mV at ss_hot, 1047 mV at ss_cold_high and ss_bcs,
917 mV at ff_cold and 874 mV at ff_hot_low and ff_wcs. The earlier runs of this deck, on the
driver of commit edf4ce9, are no longer given here.

4.2 Output power and harmonics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output power into the 50 ohm antenna model at the three band frequencies is given below,
with the worst harmonic rejection of the three. The limits are those of the pout and harmonic
rows. These are block figures, and the rows are judged by the trimmed bench on the whole
macro, which was not run here.

.. list-table::
   :header-rows: 1

   * - Crossing
     - 3.75 GHz
     - 4.0 GHz
     - 4.25 GHz
     - -24 to -14.3 dBm
     - H2 rejection
     - H3 rejection
     - At least 8 dB
   * - ss_hot
     - -21.81 dBm
     - -22.17 dBm
     - -22.67 dBm
     - met
     - 31.1 dB
     - 22.1 dB
     - met
   * - ff_cold
     - -16.42 dBm
     - -16.47 dBm
     - -16.53 dBm
     - met
     - 26.4 dB
     - 12.7 dB
     - met
   * - ff_hot_low
     - -18.81 dBm
     - -18.90 dBm
     - -19.00 dBm
     - met
     - 24.6 dB
     - 14.5 dB
     - met
   * - ss_cold_high
     - -18.58 dBm
     - -18.68 dBm
     - -18.82 dBm
     - met
     - 31.4 dB
     - 16.1 dB
     - met
   * - ss_bcs
     - -20.55 dBm
     - -21.13 dBm
     - -22.35 dBm
     - met
     - 22.6 dB
     - 28.4 dB
     - met
   * - ff_wcs
     - -18.11 dBm
     - -18.17 dBm
     - -18.22 dBm
     - met
     - 25.3 dB
     - 12.7 dB
     - met

4.3 Duty, input load and DC power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The duty cycle at the output inverter's input in the last period, the input load at IN and
the driver's DC power are given below as their range over the three band frequencies.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Duty
     - Input load
     - DC power
   * - ss_hot
     - 50.3 to 51.2%
     - 4.42 to 4.45 fF
     - 307 to 324 uW
   * - ff_cold
     - 49.7%
     - 4.77 to 4.89 fF
     - 643 to 657 uW
   * - ff_hot_low
     - 49.8%
     - 4.53 to 4.59 fF
     - 467 to 475 uW
   * - ss_cold_high
     - 50.2 to 50.6%
     - 4.60 to 4.63 fF
     - 494 to 495 uW
   * - ss_bcs
     - 50.9 to 53.1%
     - 4.10 to 4.14 fF
     - 299 to 344 uW
   * - ff_wcs
     - 49.7 to 49.8%
     - 5.14 to 5.26 fF
     - 594 to 612 uW

The duty cycle stays within 50 +/- 5% at every crossing, the widest being 50.9 to 53.1% at
ss_bcs.

5. Whole-macro range run
------------------------

The range bench ran at ss_hot on 2026-12-25, once from 20:54 UTC on the pull mirror of
``doc/failures/bias-pull-onset-settling.rst`` before its standing current and once from
20:40 UTC on a copy of the tree with the first pull mirror of that note in the bias
generator. It ran again on 2026-12-26 from 06:33 UTC on the present cells (commit 00da417):

.. code-block:: none

   signoff sim signoff/crossings/figring.toml range --corner ss_hot --samples 0

Its figures are given below against the limits of the range rows.

.. list-table::
   :header-rows: 1

   * - Pull mirror
     - Code 0, V_CTL 0.5 V
     - At most 3.1 GHz
     - Code 63, V_CTL 1.1 V
     - At least 5.1 GHz
     - V(ISUM) at code 63
   * - present
     - 1.819 GHz
     - met
     - 5.017 GHz
     - missed
     - 0.400 V
   * - before the standing current
     - 1.819 GHz
     - met
     - 5.026 GHz
     - missed
     - 0.400 V
   * - first
     - 1.823 GHz
     - met
     - 5.026 GHz
     - missed
     - 0.400 V

The highest frequency misses its limit by 83 MHz on the present cells. An earlier run of
2026-12-23 gave 5.102 GHz there with the bypass comparator, which held the header gate at VSS
at V_CTL 1.1 V. The top-end pull lowers the header gate only part of the way at 105 C and
1.14 V. The miss is listed in ``signoff/pending`` and is not mended yet.

6. Whole-macro band run
-----------------------

The band bench ran at ss_bcs and ff_wcs at the band rows' four points of temperature and
supply on 2026-12-24 from 23:22 UTC, on three cores, on the cells of commit 79a9691 with the
top-end pull:

.. code-block:: none

   signoff sim signoff/crossings/figring.toml band --corner ss_bcs,ff_wcs --at temp=-40,105 --at vdd=1.14,1.26 --samples 0 -j 3 --out build/crossings/band_points

Each run trims at 25 C and 1.2 V with V_CTL at 0.8 V and then runs the trimmed code at the
point's supply and temperature. The table gives the end points against the limits of the band
rows and the largest local gains of the ramp in GHz/V, inside 3.6 to 4.4 GHz (at most 10) and
elsewhere (at most 50).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Point
     - Trim code
     - V_CTL 0.5 V
     - At most 3.75 GHz
     - V_CTL 1.1 V
     - At least 4.25 GHz
     - Gain in band
     - Gain outside
   * - ss_bcs
     - -40 C, 1.14 V
     - 50
     - 3.131 GHz
     - met
     - 5.025 GHz
     - met
     - 76.90 at 1.095 V
     - 2.53
   * - ss_bcs
     - -40 C, 1.26 V
     - 50
     - 3.357 GHz
     - met
     - 5.012 GHz
     - met
     - 3.28
     - 3.08
   * - ss_bcs
     - 105 C, 1.14 V
     - 50
     - 3.513 GHz
     - met
     - 4.184 GHz
     - missed
     - 6.21
     - 1.13
   * - ss_bcs
     - 105 C, 1.26 V
     - 50
     - 3.737 GHz
     - met
     - 4.528 GHz
     - met
     - 1.50
     - 1.62
   * - ff_wcs
     - -40 C, 1.14 V
     - 6
     - 2.652 GHz
     - met
     - 8.050 GHz
     - met
     - 5.15
     - 145.44 at 1.055 V
   * - ff_wcs
     - -40 C, 1.26 V
     - 6
     - 2.775 GHz
     - met
     - 7.506 GHz
     - met
     - 5.71
     - 5.81
   * - ff_wcs
     - 105 C, 1.14 V
     - 6
     - 3.082 GHz
     - met
     - 7.572 GHz
     - met
     - 18.41 at 1.047 V
     - 83.14 at 1.082 V
   * - ff_wcs
     - 105 C, 1.26 V
     - 6
     - 3.189 GHz
     - met
     - 5.330 GHz
     - met
     - 2.73
     - 10.43

band_high is missed at ss_bcs, 105 C, 1.14 V. There the ramp rises smoothly at 0.6 to 1.1 GHz/V
up to 4.002 GHz at V_CTL 1.05 V, and the top-end pull does not engage inside the range. A DC lab
deck of the bias generator and core (ideal DAC current of 29 uA, V_CTL swept from 0.8 to 1.1 V,
ss at 105 C and 1.14 V) shows why. With typical passives the pull's copy node PCOPY reaches
0.353 V at 1.1 V and the header gate VBP falls from 0.627 to 0.366 V. With bcs passives PCOPY
reaches only 0.145 V and VBP falls to 0.610 V. Two currents of the pull are set by rhigh
resistors against transistor currents: the resistor from VDD into the pair's tail, which
takes its share from the ISUM copy, and the bleeder on PCOPY, which holds the pull off below
about 1 uA. rhigh's sheet resistance is 25% lower at bcs (1020 against 1360 ohm), so both
offsets grow by a third and the knee moves up by about 0.1 V. At wcs they shrink, and the
pull engages earlier, which the gains above the band at ff_wcs, -40 C, 1.14 V show.

The gain figures at 1.14 V miss the project's rows as they do at the locked corners
(``doc/failures/bias-pull-gain.rst``). An earlier run of the comparator design on 2026-12-23 ran
one point at each crossing, and its figures no longer apply.

7. Band run in mismatch samples
-------------------------------

Finding F3 of the third design review asks for the band bench at ss, 105 C, 1.14 and 1.26 V in
ten mismatch samples. It ran on 2026-12-24 from 22:49 UTC, on five cores, on the cells of
commit 7a6ef64, whose drain reference has the 8u/1u sinks, the reference detector, the driver
and the top-end pull:

.. code-block:: none

   make band-mismatch

The target runs
``signoff sim signoff/crossings/figring.toml band --corner ss_mismatch --samples 10 -j 5``.
The corner ss_mismatch is the ss process with typical passives and the kit's mismatch models.
Each sample trims at 25 C and 1.2 V and then runs its code at 105 C and the supply of the row,
with every unit of the core keeping its own device and draw. The table below gives the spread
of the ten samples against the limits of the band rows.

.. list-table::
   :header-rows: 1

   * - Supply
     - Trim codes
     - V_CTL 0.5 V
     - At most 3.75 GHz
     - V_CTL 1.1 V
     - At least 4.25 GHz
   * - 1.14 V
     - 44 to 58
     - 3.466 to 3.559 GHz
     - met in 10 of 10
     - 4.626 to 4.935 GHz
     - met in 10 of 10
   * - 1.26 V
     - 44 to 58
     - 3.674 to 3.789 GHz
     - met in 7 of 10
     - 4.530 to 4.645 GHz
     - met in 10 of 10

At 1.26 V the frequency at V_CTL 0.5 V rises with the trim code. Samples 3, 6 and 8 (codes 51,
55 and 58) gave 3.754, 3.789 and 3.785 GHz, so band_low_mismatch is missed there and stays
listed in ``signoff/pending``. The smallest local gain was 0.27 to 0.41 GHz/V in every sample,
each at V_CTL 0.505 V. The earlier run of this bench, on the 16u/2u sinks, missed band_low in 4
of 10 samples with codes 45 to 54 and a worst figure of 3.773 GHz. The trim codes now spread
wider, 44 to 58, and the samples at the top of that spread carry the misses.

8. Misses
---------

The points below are open.

- The driver deck's ring stand-in does not follow the crossing's supply.
- The core and bias deck's high setting is still moving in its window at ss_cold_high and
  ff_cold, 8.6 and 4.6 MHz between its halves (section 2.2).
- The detector deck ran at all six crossings in the batch of 2026-12-25 from 01:35 UTC without
  an ngspice error, and its figures are not entered in this record.
- The DAC's bit cascodes sit below their saturation voltage at ss_hot (-16 mV) and at
  ff_hot_low (-4 mV), with ISUM pinned at 0.6 V and code 63.
- The whole-macro range_high figure at ss_hot is 5.017 GHz, 83 MHz below its limit (section 5).
- Code 0 at ff_wcs, 25 C and 1.2 V gives 3.739 GHz, over the plan's 3.7 GHz.
- band_high is missed at ss_bcs, 105 C, 1.14 V (4.184 GHz against at least 4.25 GHz), where
  the top-end pull does not engage below V_CTL 1.1 V (section 6).
- band_low is missed in 3 of 10 mismatch samples at ss, 105 C, 1.26 V (section 7), the worst
  at 3.789 GHz.
