.. ==============================================================================
.. datasheet.rst
.. figring trimmed ring VCO datasheet
.. ==============================================================================

figring: trimmed 3.1 to 5.1 GHz ring VCO for IHP SG13G2
========================================================

1. Description
--------------

figring is a current-fed three-stage ring oscillator with a 6-bit trim DAC, an output driver
and an AC-coupled output for a 50 ohm antenna. It is built from sg13_lv devices for a 1.14 to
1.26 V supply over -40 to 105 C. The ring's inverters run between VSS and one rail, which a
single PMOS header feeds with the bias current I_B and a MOS capacitor decouples. I_B is the
sum of I_CTL from V_CTL and I_DAC from the trim code. I_DAC is a multiple of a unit taken from
the 10 uA reference, so a trim set once at 25 C cancels process spread without adding a
threshold-dependent drift of its own. The bias generator is driven by V_CTL and IREF and is
not self-biased, and a detector holds the whole macro disabled while no reference current
flows.

The macro has no digital logic and no feedback amplifier. The trim code and EN are static
pins, and the few inverters that drive the DAC switches and the enable devices are
transistor-level parts of their blocks, so no logic bench, reset test or digital flow applies
and no loop stability row exists.

The blocks are connected as below.

::

                            EN
                             |
                  IREF  +----v-----------------+
                   |    | reference detector   |
                   +---->  figring_detect      |
                   |    +----+-----------------+
                   |  D[5:0] | ENI
             +-----v----v----v------+  I_DAC
             |   trim DAC steering  |-------+
             |   figring_dac        |       |
             +----------^-----------+       |
                        | unit drains       |
             +----------+-----------+  IAUX |
    V_CTL    |   bias generator     <-------+------+
   ---------->   figring_bias       |  ISUM        |
             +----------+-----------+              |
                    VBP |                          |
             +----------v--------------------------+--+
             |   core, figring_core (drawn)           |   RING   +----------------+  OUT
             |   header, RAIL, three inverters, hold, |--------->| output driver  |------> antenna
             |   DAC unit array                       |          | figring_driver |
             +----------------------------------------+          +----------------+

The ring and the DAC's unit array are drawn as one core cell. Every figure in section 4 is
from the extracted core with the bias generator, the DAC steering, the driver and the
detector as schematics, in the clean-clone CI run that the README names, unless a block deck
or another run is named. Section 4.1 sets the same rows on the all-schematic macro beside
them, and section 6 gives the model's figures, each marked as the model's.

2. Pins
-------

The pins of the macro are listed below. Every signal is driven in the benches through a
source impedance with real edges.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Bench drive
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
     - source with 0.5 ohm and 1 nH of package on each rail
   * - VCTL
     - input
     - tuning voltage, 0.5 to 1.1 V
     - source through 10 kohm, 1 pF at the pin
   * - IREF
     - input
     - 10 uA drawn out of the pin toward VSS. With the pin open and the supply settled the
       macro stays disabled. Just after power-up the detector can pass EN, and the ring then
       runs untrimmed until the pin settles.
     - current source with 1 Mohm and 0.2 pF in parallel
   * - D0 to D5
     - input
     - trim code, D5 is the MSB, static
     - logic at the supply level through 1 kohm
   * - EN
     - input
     - High runs the VCO while the reference flows. Low turns the header off, holds the ring
       and the driver, and steers every DAC unit to VSS. EN must rise after the supply and the
       reference current have settled with EN low.
     - logic through 1 kohm, 50 ps edges
   * - OUT
     - output
     - AC-coupled RF output
     - 50 ohm in parallel with 100 fF

3. Operation
------------

3.1 Blocks
~~~~~~~~~~

The bias generator drives a triode NMOS from V_CTL. An NMOS cascode holds its drain at IAUX
times a poly resistor (about 0.23 V), because the cascode's gate is that voltage plus the V_GS
of a replica diode at the cascode's density. A sink below the replica removes 95% of the
replica's share of I_CTL, so the resistor carries IAUX and a fortieth of I_CTL. The sink pair
and the two copies that feed the replica and the sink are large devices, because their
mismatch lands in the resistor's current. A PMOS mirror copies twice I_CTL into
ISUM, a wide NMOS diode where I_DAC and a floor of 16 units from the reference join. A 1:1
mirror from ISUM feeds the VBP diode, a sixth of the header, which reaches the header's gate
through 2 kohm. Both sides of that mirror are composite devices, a wide top NMOS over the
bottom one on a common gate, so that the copy does not follow VBPD's drain voltage with
supply and temperature. Near the top of V_CTL a top-end pull sinks current from the header
gate through the 2 kohm resistor, so that the header passes the current for the top of the
range at the slow corner. An NMOS pair compares V_CTL with a knee six sevenths of the way
from a replica of the header gate to VDD, and its output reaches a sink on VBP through a
mirror of gain about 135, whose copy is cascoded. Its tail is a tenth of ISUM less a
resistor's current, so it pulls hardest where the trim code and the header's gate drive are
highest. The pull turns on progressively, with no switch in the path. Two small sinks on the
ISUM gate keep about 0.2 uA in the mirror's diode at every V_CTL and take its copy out again
above the cascode, so that the mirror follows a fast V_CTL below the onset.

The core holds the header (24 fingers of 5 um by 0.3 um), the rail capacitor, the three
inverters (their PMOS in an n-well tied to the rail), the two hold devices and the DAC's unit
array. The array has 20 reference units, 8 floor units, 63 code units and 4 auxiliary units,
each an sg13_lv_pmos of 1 um by 4 um, placed common-centroid inside a ring of dummies.
The DAC cell holds the cascodes, the steering switch pairs and the bit logic. While EN is low
every unit is steered to VSS, so the array stays saturated and its common gate does not move
at enable.

The driver couples the ring node through a 19 fF cap_cmim into a first inverter that a
70 kohm resistor self-biases at its own threshold, so the ring's swing from VSS to the rail
is switched at a 50% duty cycle. Two more inverters, a poly resistor of about 540 ohm and a
cap_cmim of 2.23 pF at typical drive OUT. The driver also holds the supply decoupling and a
damper for the package resonance.

3.2 Enable and hold
~~~~~~~~~~~~~~~~~~~

While EN is low, the header's gate is pulled to VDD, RING and NODE3 are pulled low, the
driver's first inverter is cut from VDD with its input and output at VSS, and the control
current is cut. When EN rises, the ring starts from this defined state.

EN must rise after the supply and the reference current have settled with EN low. Every
settling figure of this datasheet comes from runs in that order. With EN tied high through
power-up, or with a reference that arrives after EN, the frequency takes far longer than
100 ns to settle.

The blocks see EN only while the reference current flows. A detector compares a copy of two
reference units (1 uA at the 10 uA reference) with a fixed sink of 0.08 to 0.23 uA over the
corners, and gates EN with the result. It trips at 0.8 to 2.3 uA of reference current in
its block deck. With the IREF pin open the bias loop could otherwise start without the
reference and run the ring untrimmed, so once the supply has settled the macro stays in its
hold state with the pin open, whatever EN does. Just after power-up the detector can pass EN
for a while, and the ring then runs untrimmed until the pin settles. The detector's gate adds
about 0.2 ns to the enable and 0.2 uA to the supply current.

3.3 Trim procedure
~~~~~~~~~~~~~~~~~~

The production trim runs at 25 C and 1.2 V with V_CTL at 0.8 V. Frequencies are measured at
codes 0, 16, 32, 48 and 63. ``figring.trim`` then interpolates the code nearest 4.0 GHz from
every measured code, measures it and its neighbours, and repeats until the nearest measured
code has both neighbours measured with 4.0 GHz bracketed, within a fixed count of
measurements. A tie goes to the lower code. Where 4.0 GHz lies beyond code 0 or 63, the search
returns that end code with a flag, which the benches print as trim_outside_span. The search
refuses malformed values, codes outside 0 to 63, repeated codes, frequencies that do not rise
with code, and values that cannot be this macro's frequencies in GHz.

3.4 Tuning
~~~~~~~~~~

Up to about 0.9 V the frequency follows I_CTL, which rises 1.46 times from V_CTL 0.8 to
1.0 V at tt in a DC lab deck of the bias generator. Above that the top-end pull adds its share
and the curve steepens towards the top of the range without a step. Its local gain inside
3.6 to 4.4 GHz still exceeds the 10 GHz/V that FM modulation asks for at the 1.14 V band
points, so a modulation should keep to the lower part of V_CTL there (section 4 gives the
band bench's figures).

Where the pull begins to conduct, its mirror sets the slowest settling of the macro.
``make settle-scan`` ran the startup bench at the trimmed code over that part of V_CTL at each
process and the four corners of temperature and supply. All 120 runs settled within 1% in at
most 66.1 ns, the slowest at ss, -40 C, 1.26 V, code 50 and V_CTL 1.09 V
(``doc/records/settle_scan.txt``, ``doc/failures/bias-pull-onset-settling.rst``). The
benches read every setting from V_CTL 1.05 V up after 50 ns, and a setting below 1.05 V whose
window at 14 to 20 ns is not settled runs again and is read after 50 ns
(``doc/failures/bias-pull-settling.rst``).

4. Characteristics
------------------

The table below gives every row of the specification and the project's own rows at the three
locked corners (tt at 1.2 V and 25 C, ss_cold at 1.14 V and -40 C, ff_hot at 1.26 V and 105 C).
Each cell holds two figures side by side. The first is from the clean-clone CI run named in the
README, on the extracted core with the other blocks as schematics, and the second from a lab
sign-off run of the same benches on the all-schematic macro, named in section 4.1. The band,
gain and output rows run at the corner's process and passives at the ends of temperature and
supply, and a cell gives their worst. A dash means that the row is not judged at that corner
or that the run gave no figure.

.. include:: characteristics.rst

The trimmed centre is judged at tt alone. The trim codes at 25 C and 1.2 V were 26, 50 and 8
at tt, ss_cold and ff_hot in the CI run. At the two crossings of output power the cells give
the single crossing run under the corner of its process. At ff_hot the lsb run reads a code
from a second run of 16 ns from 10 ns where its window from 6 ns fails the 1 MHz halves
check (``doc/failures/bench-lsb-ff-hot-drift.rst``), and in the CI run that was codes 27 to
32. With IREF open the ring's swing stayed under 1e-5 mV at every locked corner (bench noref).
The noref runs start from the operating point with the supply settled.

4.1 Runs behind the table
~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted figures come from the clean-clone CI run named in the README. The schematic
figures come from ``signoff sim signoff/figring.toml lsb band trimmed startup pushing range model
osc noref standby --schematic --samples 0 -j 4`` on the cells of commit 00da417, which ran on
2026-12-26 from 06:32 UTC for 87 minutes beside the settle scan and the CI run. That run drew
no mismatch sample, so the two mismatch rows have no schematic figure. The table is written by
``figring/datasheet.py`` from the values that both runs leave beside their tables.


4.2 Plots
~~~~~~~~~

The plots below were drawn by ``figring/plots.py`` from the logs of the CI run named in the
README, on the extracted core. The tuning plot is the trimmed bench's sweep of V_CTL with the
trimmed code at each corner's own temperature and supply, and the lsb plot gives the frequency
at V_CTL 0.8 V against the code at each corner. The power plot gives the output power and both
harmonics at the trimmed bench's three power runs, and the start-up plot the frequency of each
ring cycle after EN rises at tt, code 32.

.. image:: plots/tuning.png
   :width: 60%

.. image:: plots/lsb.png
   :width: 60%

.. image:: plots/power.png
   :width: 60%

.. image:: plots/startup.png
   :width: 60%

5. Core layout
--------------

The core is drawn by ``layout/core.py`` and passes the kit's DRC with no error and LVS against
``cells/figring_core.spice`` in ``signoff/figring_core.toml``. It is 43.69 um by 48.08 um
(2100.6 um2). The ring with a fixed header bias and 5 fF on RING runs at 3.81 to 4.49 GHz
extracted over the three corners, within 2% of its schematic, and the D5 units give 1.597 to
1.608 times the reference diode's current against 1.6 for 32 over 20 units.

.. image:: plots/core_layout.png
   :width: 60%

6. Model
--------

6.1 Equation and block runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``figring.model`` gives the frequency as f = F_ring(I_CTL(V_CTL) + I_DAC(code)). Every current
is referred to ISUM, where the DAC's output joins the copy of the control current. I_B is the
current that, fed into ISUM with V_CTL at 0 V, sets the header gate that the macro has, so the
bias generator's own floor belongs to the gate law and not to I_B. The model bench
(``benches/model.py``) makes four block runs at the corner of its header, on the same netlist
as the other benches, with the DAC's output opened from ISUM (``benches/model_blocks.spice``).
The runs are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Analysis
     - What the model takes from it
   * - gate
     - DC sweep of a current into ISUM, V_CTL at 0 V
     - VBP = G(I_B), the gate law
   * - control
     - DC grid, V_CTL from 0.5 to 1.1 V in 10 mV by twelve currents into ISUM
     - I_CTL(V_CTL, I_DAC) = G^-1(VBP) - I_DAC
   * - dac
     - DC, codes 0, 1, 2, 4, 8, 16, 32 and 63, output held at ISUM's level
     - the floor and each bit's current
   * - ring
     - twelve transients of 20 ns with a current into ISUM, V_CTL at 0 V, read from 14 ns, and
       a point still settling there run again for 40 ns
     - F_ring(I_B) and the ring's mean rail

I_CTL depends on I_DAC only where the top-end pull conducts, because the pull's tail is a copy
of ISUM. There I_B grows to milliamperes, the current that would set the same gate through the
diode alone. F_ring is interpolated as log f against log I_B. Supply and temperature enter
through block runs made at the supply and temperature asked for, and the model refuses any
point outside its runs. DAC unit mismatch is drawn from the unit sigma that the kit's mismatch
model gives for one unit of 1 um by 4 um, 1.13 to 1.14% at 25 C and 1.2 V in a deck of 256
units at each process (``make records``), and each bit sums its own drawn units. Mismatch of
the bias generator's devices is not in the model.

6.2 Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench compares the model with the whole macro at code 32 and V_CTL 0.8 V. The table
gives the figures of the CI run named in the README, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Whole macro
     - freq_error_pct
     - Limit
   * - tt
     - 4.1755 GHz
     - 4.1731 GHz
     - 0.058%
     - at most 3%
   * - ss_cold
     - 3.4458 GHz
     - 3.4406 GHz
     - 0.153%
     - at most 3%
   * - ff_hot
     - 4.8912 GHz
     - 4.9091 GHz
     - 0.364%
     - at most 3%

The plot below sets the model from the block runs of ``make records`` against the lsb bench's
transistor frequencies at V_CTL 0.8 V (``figring/plots.py``).

.. image:: plots/model.png
   :width: 60%

6.3 Phase-noise estimate
~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase
noise is an estimate from .noise. At the trimmed point, the code that the model puts nearest
4.0 GHz at V_CTL 0.8 V at the corner's own supply and temperature, a copy of the header
(its schematic sizes) sits on the macro's VBP with its drain held at the ring's mean rail. The
noise of that copy's drain current, with every source ahead of it in the bias generator and
the DAC, is referred to a current into ISUM. The ring's gain dF/dI_B turns it into frequency
noise, and L = S_f / (2 f_m^2) at 1 MHz. Flicker and thermal parts are both kept, and the bench
fails unless the header copy, the triode device, its cascode, the PMOS mirror, both ISUM
stacks, the VBP diode, the series resistor, the floor, the DAC's bit 5 cascode and the core's
units each make noise in the run. The estimate leaves out the ring's own inverters, so the part
is no quieter than it.

The estimate at each corner of the CI run is given below. At ss_cold no code reaches 4.0 GHz
at -40 C and 1.14 V, so its point is code 63 at 3.989 GHz by the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - dF/dI_B
     - I_B-referred noise at 1 MHz
     - Flicker share
     - L(1 MHz), estimate
   * - tt
     - 26
     - 0.0574 GHz/uA
     - 15.28 pA/sqrt(Hz)
     - 44%
     - -64.1 dBc/Hz
   * - ss_cold
     - 63
     - 0.0251 GHz/uA
     - 16.78 pA/sqrt(Hz)
     - 51%
     - -70.5 dBc/Hz
   * - ff_hot
     - 9
     - 0.0765 GHz/uA
     - 13.88 pA/sqrt(Hz)
     - 35%
     - -62.5 dBc/Hz

The VBP diode gives the largest share at every corner (16 to 25%). The control current's PMOS
diode, the NMOS mirror into the VBP diode, the ISUM diode and a DAC reference unit of the
merged array follow, in an order that changes with the corner. The stretch row's -80 dBc/Hz is
missed by 10 to 18 dB (``doc/failures/model-phase-noise.rst``).

6.4 Trim yield and tuning from the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make records`` runs the model bench's block runs on the extracted core at tt, ss with wcs
passives and ff with bcs passives, each at 25 C and 1.2 V and at the four corners of -40 and
105 C with 1.14 and 1.26 V. It then draws 1,000 sets of DAC units at each process, trims each
at 25 C and 1.2 V with ``figring.trim`` on the model's frequencies, and checks the band at V_CTL
0.5 and 1.1 V at the four corners (``doc/records/trim_yield.txt``). The run was made at commit
2f885af. Its yield is given below.

.. list-table::
   :header-rows: 1

   * - Process
     - Unit sigma
     - Draws covering the band at all four points
     - Worst draw
   * - tt
     - 1.134%
     - 1000 of 1000
     - code 26, 304.5 MHz of margin at 105 C, 1.26 V
   * - ss, wcs
     - 1.130%
     - 1000 of 1000
     - code 51, 30.2 MHz of margin at 105 C, 1.26 V (3.720 GHz at V_CTL 0.5 V)
   * - ff, bcs
     - 1.139%
     - 1000 of 1000
     - code 7, 328.8 MHz of margin at 105 C, 1.26 V

The yield covers the DAC's units alone. The band bench in ten full mismatch samples at ss,
105 C and 1.26 V, where every device draws, missed band_low in three (section 7), so the
bias generator's mismatch, which the model leaves out, sets the yield there.

The tuning curves after the nominal trim come from the same block runs
(``doc/records/tuning.txt``). The model's trim codes, 26 at tt, 50 at ss and 8 at ff, are the
transistor benches' codes. At ss, -40 C and 1.14 V the model's curve falls by 0.3 MHz over
the last 10 mV below 1.1 V, because its ring run gave 5.165 GHz at 1.40 mA into ISUM and
5.160 GHz at 5.37 mA. Those currents and their mirror copy flow through the bench's package,
while the macro's pull reaches the same gate with far less current, so the fall is taken as an
artefact of the gate law. No separate run has checked that.

.. image:: plots/model_tuning.png
   :width: 90%

.. image:: plots/model_codes.png
   :width: 60%

7. What is not met
------------------

The rows below are missed or were not measured in the CI run, and each stands in
``signoff/pending`` with its figure.

- The phase-noise estimate (stretch) is -64.1, -70.5 and -62.5 dBc/Hz at tt, ss_cold and
  ff_hot against -80 dBc/Hz (``doc/failures/model-phase-noise.rst``).
- The local tuning gain exceeds 10 GHz/V inside 3.6 to 4.4 GHz at the 1.14 V band points, up
  to 53.3 GHz/V at ss, -40 C, and 50 GHz/V above the band, up to 125.6 GHz/V at ff, -40 C,
  from the top-end pull (``doc/failures/bias-pull-gain.rst``). The band bench's ramp of
  2.5 mV/ns lags the pull, so these figures are read from a curve behind the settled one.
- Standby current is 59.4 to 67.2 uA against the 60 uA design budget, because the DAC and the
  floor keep their units steered to VSS while EN is low (``doc/failures/dac-standby-cut.rst``).
  The standby split deck (``make standby-split``, schematic) gives about 50 uA to the core's
  units and the reference diode, 8.5 to 9.8 uA to the bias generator's floor, and up to 5.7 uA
  to the driver at ff_hot.
- The planted fault on the detector's output NMOS is not counted as caught. It stops the ring
  at tt, so that corner gives no value, although it misses by 80.5% at ss_cold and 246.5% at
  ff_hot. The fault on RING's wire load is caught at
  all three corners.
- Supply pushing (stretch) is 3.33 GHz/V at ss_cold against 2 GHz/V. It is met at tt
  (1.94 GHz/V) and ff_hot (1.35 GHz/V).

The runs at the crossed corners (slow and fast with the other temperature end, fast and hot
at low supply, slow and cold at high supply, passives against transistors) are recorded in
``doc/crossings.rst``. Two of them miss a band row outside CI. At ss with bcs passives, 105 C
and 1.14 V, the trimmed part reaches 4.184 GHz at V_CTL 1.1 V against 4.25 GHz, because the
top-end pull's resistor-set offsets hold it off there. In ten mismatch samples at ss, 105 C and
1.26 V, three trimmed samples give 3.754 to 3.789 GHz at V_CTL 0.5 V against 3.75 GHz.

Some runs have not been made. The model bench has not run at the crossed corners or in
mismatch samples, and the model's trim yield draws the DAC's units alone, not the bias
generator's devices. The phase-noise estimate leaves out the ring's own inverters. On the
all-schematic macro no mismatch sample ran. The bias generator and the driver are not drawn, so
their wire loads are estimates.
