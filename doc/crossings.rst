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
This record gives those runs. Every run was made on 2026-12-23, one ngspice thread a run and at
most two runs at a time. The runs are records and not sign-off. No ``signoff run`` and no
``.ci/run`` was made, and the lsb, startup, trimmed, pushing, osc and standby benches were not
run at any crossing.

Every figure below comes from the cells of commit edf4ce9, which hold the bias generator's
header mirror at one to one with ISUM and the driver's decoupling as single instances. Runs made
on earlier cells are named where they are used and give no figure in the tables.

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
at V_CTL 0.8 V, the low setting code 0 at 0.5 V and the high setting code 63 at 1.1 V. Each
crossing ran once, at ss_hot and ff_cold from 05:14 UTC and at the others from 04:36 UTC:

.. code-block:: none

   python3 -m figring.spice benches/blocks/core_bias.sp --corner NAME --out build/crossings/core_bias.NAME

The deck of commit 1b86473 ran without an ngspice error and every measure found its edges, at
ss_hot from 04:19 UTC. Two of its figures were not what their names say, and the deck was
changed before the runs in this section. The changed deck is the one of commit edf4ce9.

- The crossing level was half of the sample mean of v(xcore.rail) over the whole run. That
  mean counts the disabled rail before 10 ns and weights the samples crowded at the edges. The
  level is now half of the time average of v(xcore.rail) over the second half of the run,
  printed as rail_main, rail_low and rail_high.
- i_ring was the current of the core's supply, which also feeds the DAC unit array. It is now
  the header current, the core current less the units' current into IREF, IAUX and the drains.
  The core current and the units' current are printed as i_core and i_units.

The changed deck first ran at ss_hot and ff_cold from 04:28 UTC. Against the run from 04:19
UTC, it moved f_main at ss_hot by 0.01 MHz and settle_main by 0.006 ns, and i_ring_main from
293.7 uA, the core current, to 246.3 uA. These three runs used the bias cell of commit 1b86473,
whose header mirror was 1.1 times ISUM. The runs at ss_hot and ff_cold were repeated on the
cells of commit edf4ce9 from 05:14 UTC, and the one-to-one mirror lowered f_main by 246 MHz at
ss_hot and by 445 MHz at ff_cold.

2.2 Frequency
~~~~~~~~~~~~~

The frequencies at the three settings are given below. The low and high settings are those of
the range rows, so each is set against the row's limit. These are block figures with an ideal
DAC current and the core's schematic, and they do not stand for the rows, which the range
bench judges on the whole macro.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Main
     - Low
     - Low, at most 3.1 GHz
     - High
     - High, at least 5.1 GHz
   * - ss_hot
     - 3.445 GHz
     - 1.462 GHz
     - met
     - 5.260 GHz
     - met
   * - ff_cold
     - 5.209 GHz
     - 2.316 GHz
     - met
     - 9.959 GHz
     - met
   * - ff_hot_low
     - 4.792 GHz
     - 2.545 GHz
     - met
     - 8.013 GHz
     - met
   * - ss_cold_high
     - 3.619 GHz
     - 1.117 GHz
     - met
     - 6.896 GHz
     - met
   * - ss_bcs
     - 3.184 GHz
     - 0.993 GHz
     - met
     - 5.395 GHz
     - met
   * - ff_wcs
     - 5.191 GHz
     - 2.750 GHz
     - met
     - 9.407 GHz
     - met

Every window held at least 116 cycles, and its two halves agreed within 0.25 MHz.

2.3 Currents and settling
~~~~~~~~~~~~~~~~~~~~~~~~~

The ring and bias currents, V(ISUM) and the settling time are given below. I_ring is the
header current and I_bias the bias generator's supply current. The DAC unit array drew 47.4 to
47.7 uA from the core's supply at every crossing. The deck prints no triode drain voltage and
no I_CTL.

.. list-table::
   :header-rows: 1

   * - Crossing
     - I_ring low, main, high
     - I_bias main
     - V(ISUM) low, main, high
     - Settling low, main, high
   * - ss_hot
     - 73, 224, 405 uA
     - 66.1 uA
     - 0.252, 0.321, 0.354 V
     - 25.5, 11.9, 5.2 ns
   * - ff_cold
     - 127, 363, 908 uA
     - 118.2 uA
     - 0.287, 0.336, 0.359 V
     - 18.9, 9.8, 4.4 ns
   * - ff_hot_low
     - 123, 298, 646 uA
     - 84.4 uA
     - 0.169, 0.228, 0.257 V
     - 17.2, 9.6, 3.9 ns
   * - ss_cold_high
     - 60, 254, 602 uA
     - 83.4 uA
     - 0.367, 0.425, 0.454 V
     - 30.9, 12.4, 6.1 ns
   * - ss_bcs
     - 52, 214, 426 uA
     - 76.5 uA
     - 0.367, 0.424, 0.451 V
     - 25.6, 12.1, 5.6 ns
   * - ff_wcs
     - 139, 338, 844 uA
     - 91.4 uA
     - 0.171, 0.230, 0.260 V
     - 16.9, 9.8, 6.0 ns

Settling is the time from EN to the last cycle outside 1% of the window's frequency. V(ISUM)
stays below 0.6 V at every crossing.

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

4. Output driver block deck
---------------------------

4.1 Runs
~~~~~~~~

The deck ``benches/blocks/driver.sp`` of commit edf4ce9 did not run at any crossing. Each of
the six runs, from 04:20 UTC, stopped at ngspice's netlist check with ``Too few parameters for
subcircuit type "figring_driver" (instance: xxdriver)``, because the driver now has an ENB
port and the deck's instance line gives four nodes. The fix it needs is ENB on VSS, the
enabled state, in that line.

The figures below come from a copy of the deck in ``build/crossings/driver_enb_low.sp`` with
only that line changed. The committed deck now carries the same line. Each crossing ran once,
from 04:23 UTC:

.. code-block:: none

   sed 's/^Xdriver   VDD 0 IN OUT figring_driver$/Xdriver   VDD 0 IN OUT 0 figring_driver/' \
       benches/blocks/driver.sp > build/crossings/driver_enb_low.sp
   python3 -m figring.spice build/crossings/driver_enb_low.sp --corner NAME --out build/crossings/driver_enb_low.NAME

The deck's ring stand-in sets its rail from process and temperature only, so the rail does not
follow the crossing's supply. It was 1003 mV at ss_hot, 1047 mV at ss_cold_high and ss_bcs,
917 mV at ff_cold and 874 mV at ff_hot_low and ff_wcs.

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
     - -21.79 dBm
     - -22.14 dBm
     - -22.61 dBm
     - met
     - 26.1 dB
     - 21.8 dB
     - met
   * - ff_cold
     - -16.42 dBm
     - -16.48 dBm
     - -16.53 dBm
     - met
     - 24.5 dB
     - 12.6 dB
     - met
   * - ff_hot_low
     - -18.82 dBm
     - -18.91 dBm
     - -19.00 dBm
     - met
     - 22.8 dB
     - 14.5 dB
     - met
   * - ss_cold_high
     - -18.57 dBm
     - -18.67 dBm
     - -18.80 dBm
     - met
     - 27.5 dB
     - 16.0 dB
     - met
   * - ss_bcs
     - -20.50 dBm
     - -20.98 dBm
     - -21.72 dBm
     - met
     - 30.3 dB
     - 27.4 dB
     - met
   * - ff_wcs
     - -18.11 dBm
     - -18.17 dBm
     - -18.23 dBm
     - met
     - 23.6 dB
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
     - 49.7 to 50.1%
     - 4.45 to 4.48 fF
     - 311 to 326 uW
   * - ff_cold
     - 49.4%
     - 4.81 to 4.94 fF
     - 643 to 657 uW
   * - ff_hot_low
     - 49.4%
     - 4.57 to 4.64 fF
     - 467 to 475 uW
   * - ss_cold_high
     - 49.7 to 50.1%
     - 4.63 to 4.66 fF
     - 496 to 497 uW
   * - ss_bcs
     - 50.1 to 51.5%
     - 4.12 to 4.16 fF
     - 315 to 347 uW
   * - ff_wcs
     - 49.4%
     - 5.19 to 5.32 fF
     - 593 to 612 uW

5. Whole-macro range run
------------------------

The range bench ran once at ss_hot on 2026-12-23 from 04:54 UTC, for 4.1 minutes:

.. code-block:: none

   signoff sim signoff/crossings/figring.toml range --corner ss_hot --out build/crossings/range_ss_hot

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
     - 1.411 GHz
     - met
     - 5.102 GHz
     - met
     - 0.357 V

The slow window held 168 cycles and the fast window 30. The highest frequency clears its limit
by 1.7 MHz.

6. Whole-macro band run
-----------------------

The band bench ran once at ss_bcs and ff_wcs on 2026-12-23 from 04:59 UTC, for 10.9 minutes
on two cores:

.. code-block:: none

   signoff sim signoff/crossings/figring.toml band --corner ss_bcs,ff_wcs -j 2 --out build/crossings/band_crossed

Each run trims at 25 C and 1.2 V with V_CTL at 0.8 V and then runs the trimmed code at the
crossing's own supply and temperature. The crossing configuration has no rows, so each
crossing ran at that one point and not over the band rows' four points of temperature and
supply. The figures are given below against the limits of the band rows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trim code
     - trim_outside_span
     - V_CTL 0.5 V
     - At most 3.75 GHz
     - V_CTL 0.9 V
     - V_CTL 1.1 V
     - At least 4.25 GHz
   * - ss_bcs
     - 53
     - 0
     - 3.017 GHz
     - met
     - 3.819 GHz
     - 5.257 GHz
     - met
   * - ff_wcs
     - 5
     - 0
     - 3.138 GHz
     - met
     - 4.322 GHz
     - 9.490 GHz
     - met

4.0 GHz lies inside the trim span at both crossings. Code 53 gave 3.991 GHz at ss_bcs and
code 5 gave 4.003 GHz at ff_wcs, at 25 C and 1.2 V.

7. Misses
---------

No figure in these runs misses a limit of the specification. The points below are open.

- The driver deck of commit edf4ce9 did not run. The figures of section 4 come from a copy
  with ENB on VSS, the line that the deck now carries.
- The driver deck's ring stand-in does not follow the crossing's supply.
- The DAC's bit cascodes sit below their saturation voltage at ss_hot (-16 mV) and at
  ff_hot_low (-4 mV), with ISUM pinned at 0.6 V and code 63.
- The whole-macro range_high figure at ss_hot, 5.102 GHz, is 1.7 MHz above its limit.
- The band figures cover one point at each of ss_bcs and ff_wcs, not the band rows' four.
