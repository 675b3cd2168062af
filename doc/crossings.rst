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
This record gives those runs. They were made on 2026-12-23 and 2026-12-24, one ngspice thread
a run and at most three runs at a time, five in the mismatch run of section 7. The runs are records and not sign-off. No ``signoff run`` and no
``.ci/run`` was made for them, and the lsb, startup, trimmed, pushing, osc and standby benches were not
run at any crossing.

The figures of sections 2, 5 and 6 come from the cells with the composite ISUM mirrors and the
floor current in the bias generator. Those of sections 3 and 4 come from the cells of commit
edf4ce9, whose DAC and driver are the present ones. Runs made on earlier cells are named where
they are used and give no figure in the tables.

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
generator of these runs is that of commit 2563ce6, with the reference detector's enable, the
8u/1u drain reference sinks and the top-end pull. Each crossing ran once, six at a time, on
2026-12-25 from 01:35 UTC, through ``make crossings`` in a clone of that commit, which runs

.. code-block:: none

   python3 -m figring.spice benches/blocks/core_bias.sp --corner NAME

and the DAC, driver and detector decks after it. The earlier runs of this deck, on the bias
generator with the bypass comparator, are no longer given here.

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
     - 3.488 GHz
     - 1.857 GHz
     - met
     - 5.156 GHz
     - met
     - 1.69 MHz
   * - ff_cold
     - 5.022 GHz
     - 2.455 GHz
     - met
     - 6.728 GHz
     - met
     - 2.04 MHz
   * - ff_hot_low
     - 4.586 GHz
     - 2.747 GHz
     - met
     - 7.679 GHz
     - met
     - 0.74 MHz
   * - ss_cold_high
     - 3.756 GHz
     - 1.581 GHz
     - met
     - 5.302 GHz
     - met
     - 8.33 MHz
   * - ss_bcs
     - 3.469 GHz
     - 1.523 GHz
     - met
     - 5.206 GHz
     - met
     - 3.69 MHz
   * - ff_wcs
     - 4.804 GHz
     - 2.841 GHz
     - met
     - 8.507 GHz
     - met
     - 10.58 MHz

The main and low windows' halves agreed within 1.56 MHz. The high setting's window, from 55 to
60 ns, is still settling at four crossings (up to 10.6 MHz between its halves at ff_wcs),
because the top-end pull's slow node takes about 20 ns (``doc/failures/bias-pull-settling.rst``),
so its figure there is a lower bound of the settled frequency. The deck prints the halves and
does not check them.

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
     - 99, 228, 394 uA
     - 88.2 uA
     - 0.311, 0.364, 0.396 V
     - 30.5, 14.9, 33.7 ns
   * - ff_cold
     - 136, 345, 515 uA
     - 146.6 uA
     - 0.325, 0.369, 0.394 V
     - 23.8, 11.6, 8.3 ns
   * - ff_hot_low
     - 136, 279, 604 uA
     - 101.3 uA
     - 0.217, 0.265, 0.294 V
     - 32.2, 12.3, 29.6 ns
   * - ss_cold_high
     - 91, 266, 420 uA
     - 113.7 uA
     - 0.414, 0.461, 0.491 V
     - 32.3, 15.2, 10.8 ns
   * - ss_bcs
     - 86, 238, 406 uA
     - 108.2 uA
     - 0.414, 0.460, 0.488 V
     - 33.3, 14.7, 38.7 ns
   * - ff_wcs
     - 145, 302, 717 uA
     - 107.7 uA
     - 0.218, 0.268, 0.297 V
     - 47.9, 12.3, 43.3 ns

Settling is the time from EN to the last cycle outside 1% of the window's frequency. V(ISUM)
stays below 0.6 V at every crossing. The settling figures of the high setting are read against
a window that is still moving at four crossings, as 2.2 says.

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

The DAC deck ran again at all six crossings in the batch of section 2.1, on the cells of commit
2563ce6, whose DAC is unchanged. It gave the figures of the table above to the digits shown,
except the largest step at ss_hot, 1.0001 against 1.0002.

4. Output driver block deck
---------------------------

4.1 Runs
~~~~~~~~

The deck ``benches/blocks/driver.sp`` runs the driver from a ring stand-in at 3.75, 4.0 and
4.25 GHz into the antenna model. It ran once at each crossing in the batch of section 2.1, on
2026-12-25 from 01:35 UTC, on the driver of commit 2563ce6, whose first inverter is cut from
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

The range bench ran once at ss_hot on 2026-12-23 from 08:40 UTC, beside the band runs of
section 6:

.. code-block:: none

   signoff sim signoff/crossings/figring.toml range --corner ss_hot --out build/crossings2/range_ss_hot

Its figures are given below against the limits of the range rows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code 0, V_CTL 0.5 V
     - At most 3.1 GHz
     - Code 63, V_CTL 1.1 V
     - At least 5.1 GHz
     - V(ISUM) at code 63
   * - ss_hot
     - 1.816 GHz
     - met
     - 5.102 GHz
     - met
     - 0.399 V

The highest frequency clears its limit by 1.7 MHz, as with the earlier bias generator, because
at V_CTL 1.1 V the bypass comparator holds the header gate at VSS and the mirror no longer sets
the current.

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
- The core and bias deck's high setting is still settling in its window at four crossings, up
  to 10.6 MHz between its halves at ff_wcs (section 2.2).
- The detector deck ran at all six crossings in the batch of section 2.1 without an ngspice
  error, and its figures are not entered in this record.
- The DAC's bit cascodes sit below their saturation voltage at ss_hot (-16 mV) and at
  ff_hot_low (-4 mV), with ISUM pinned at 0.6 V and code 63.
- The whole-macro range_high figure at ss_hot, 5.102 GHz, is 1.7 MHz above its limit.
- Code 0 at ff_wcs, 25 C and 1.2 V gives 3.739 GHz, over the plan's 3.7 GHz.
- band_high is missed at ss_bcs, 105 C, 1.14 V (4.184 GHz against at least 4.25 GHz), where
  the top-end pull does not engage below V_CTL 1.1 V (section 6).
- band_low is missed in 3 of 10 mismatch samples at ss, 105 C, 1.26 V (section 7), the worst
  at 3.789 GHz.
