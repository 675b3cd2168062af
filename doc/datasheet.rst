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
threshold-dependent drift of its own. The macro has no digital logic and no feedback
amplifier. The bias generator is driven by V_CTL and IREF and is not self-biased, and a
detector holds the whole macro disabled while no reference current flows.

The ring and the DAC's unit array are drawn as one core cell. Every figure in section 4 is
from the extracted core with the bias generator, the DAC steering and the driver as
schematics, in the clean-clone CI run of 2026-12-23 that the README names, unless a block deck
is named.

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
     - 10 uA drawn out of the pin toward VSS. With the pin open the macro stays disabled.
     - current source with 1 Mohm and 0.2 pF in parallel
   * - D0 to D5
     - input
     - trim code, D5 is the MSB, static
     - logic at the supply level through 1 kohm
   * - EN
     - input
     - High runs the VCO while the reference flows. Low turns the header off, holds the ring
       and the driver, and steers every DAC unit to VSS.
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
mirror of gain 120. Its tail is a tenth of ISUM less a resistor's current, so it pulls hardest
where the trim code and the header's gate drive are highest. The pull turns on progressively,
with no switch in the path.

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

The blocks see EN only while the reference current flows. A detector compares a copy of two
reference units (1 uA at the 10 uA reference) with a fixed sink of 0.08 to 0.23 uA over the
corners, and gates EN with the result. It trips at 0.8 to 2.3 uA of reference current in
its block deck. With the IREF pin open the bias loop could otherwise start without the
reference and run the ring untrimmed, so the macro then stays in its hold state whatever EN
does. The detector's gate adds about 0.2 ns to the enable and 0.2 uA to the supply current.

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

Near the top of V_CTL the pull's mirror runs on a fraction of a microampere and settles with
a time constant near 20 ns. After a step to V_CTL 1.1 V the frequency takes about 50 ns to
come within 1 MHz of its final value in lab runs of the extracted core at ss, -40 C, 1.26 V, at ff_hot and at
tt, so the benches read every setting from 1.05 V up after 50 ns
(``doc/failures/bias-pull-settling.rst``). At the slow corners the pull begins to conduct
below 1.05 V, and a setting there whose window at 14 to 20 ns is not settled runs again and
is read after 50 ns.

4. Characteristics
------------------

The table below gives the rows of the specification at the three locked corners (tt at 1.2 V
and 25 C, ss_cold at 1.14 V and -40 C, ff_hot at 1.26 V and 105 C) from the clean-clone CI run
named in the README, on the extracted core with the other blocks as schematics. The band and
output rows also run at the corner's other temperature and supply ends. An empty cell means
that the row is not judged at that corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Trim code at 25 C, 1.2 V
     -
     - 26
     - 50
     - 8
   * - Frequency at code 32, V_CTL 0.8 V
     - 3.1 to 5.1 GHz (tt)
     - 4.173 GHz
     -
     -
   * - Lowest setting, code 0, V_CTL 0.5 V
     - at most 3.1 GHz
     - 2.071 GHz
     - 1.497 GHz
     - 2.895 GHz
   * - Highest setting, code 63, V_CTL 1.1 V
     - at least 5.1 GHz
     - 6.955 GHz
     - 5.205 GHz
     - 7.119 GHz
   * - Highest f at V_CTL 0.5 V over temperature and supply
     - at most 3.75 GHz
     - 3.438 GHz
     - 3.699 GHz
     - 3.289 GHz
   * - Lowest f at V_CTL 1.1 V over temperature and supply
     - at least 4.25 GHz
     - 4.662 GHz
     - 4.884 GHz
     - 4.632 GHz
   * - Trimmed centre frequency
     - 3.975 to 4.025 GHz (tt)
     - 3.995 GHz
     - 3.999 GHz
     - 4.016 GHz
   * - Largest step between codes
     - at most 60 MHz
     - 36.0 MHz
     - 29.7 MHz
     - 43.5 MHz
   * - Smallest step between codes
     - at least 0 MHz
     - 22.1 MHz
     - 13.1 MHz
     - 28.6 MHz
   * - Output power across the band
     - -24 to -14.3 dBm
     - -18.81 to -18.67 dBm
     - -21.42 to -20.89 dBm
     - -17.33 to -17.24 dBm
   * - Second harmonic below the fundamental
     - at least 8 dB
     - 25.7 dB
     - 24.9 dB
     - 27.3 dB
   * - Third harmonic below the fundamental
     - at least 8 dB
     - 14.7 dB
     - 22.4 dB
     - 12.4 dB
   * - Enable to 1% of final frequency, V_CTL 0.5 and 1.1 V
     - at most 100 ns
     - 19.3 and 69.2 ns
     - 25.0 and 31.2 ns
     - 19.6 and 64.3 ns
   * - DC power at 4.25 GHz
     - at most 1.2 mW (tt)
     - 1.045 mW
     - 0.963 mW
     - 1.152 mW
   * - Supply pushing after trim (stretch)
     - at most 2 GHz/V
     - 1.94 GHz/V
     - 3.33 GHz/V
     - 1.38 GHz/V
   * - Supply current with EN low (design budget)
     - at most 60 uA
     - 60.6 uA
     - 59.4 uA
     - 67.7 uA

The trimmed centre at ss_cold and ff_hot is the production trim at 25 C and 1.2 V with that
corner's process. At ff_hot the lsb run read codes 25 to 31 from a second run of 16 ns from
10 ns, because their window from 6 ns failed the 1 MHz halves check
(``doc/failures/bench-lsb-ff-hot-drift.rst``). In ten mismatch samples at tt, the lsb runs gave
largest steps of 34.6 to 37.6 MHz and smallest steps of 20.9 to 23.0 MHz. At the two crossings of output power the trimmed part gives -16.47 to -16.40 dBm at ff,
-40 C, 1.26 V and -22.14 to -21.71 dBm at ss, 105 C, 1.14 V. With IREF open the ring's swing
stayed under 1e-5 mV at every locked corner (bench noref).

4.1 Plots
~~~~~~~~~

The plots below were drawn by ``figring/plots.py`` from the logs of the clean-clone run at
2563ce6 named in the README. The tuning plot is the trimmed bench's sweep of V_CTL with the
trimmed code at each corner's own temperature and supply, and the lsb plot gives the frequency
at V_CTL 0.8 V against the code at each corner.

.. image:: plots/tuning.png
   :width: 60%

.. image:: plots/lsb.png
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

6. What is not met
------------------

The rows below are missed or were not measured in the CI run, and each stands in
``signoff/pending`` with its figure.

- The model, its agreement row and the phase-noise estimate are not built.
- The local tuning gain exceeds 10 GHz/V inside 3.6 to 4.4 GHz at the 1.14 V band points, up
  to 54.3 GHz/V at ff, 105 C, and 50 GHz/V above the band, up to 207.7 GHz/V at ff, -40 C, from
  the top-end pull (``doc/failures/bias-pull-gain.rst``). The band bench's ramp reads the pull
  late, so these figures are low near the top of V_CTL.
- Standby current is 59.4 to 67.7 uA against the 60 uA design budget, because the DAC and the
  floor keep their units steered to VSS while EN is low (``doc/failures/dac-standby-cut.rst``).
  The standby split deck (``make standby-split``, schematic) gives about 50 uA to the core's
  units and the reference diode, 8.5 to 9.8 uA to the bias generator's floor, and up to 5.7 uA
  to the driver at ff_hot.
- Supply pushing (stretch) is 3.33 GHz/V at ss_cold against 2 GHz/V. It is met at tt (1.94 GHz/V)
  and ff_hot (1.38 GHz/V).

The runs at the crossed corners (slow and fast with the other temperature end, fast and hot
at low supply, slow and cold at high supply, passives against transistors) are recorded in
``doc/crossings.rst``. Two of them miss a band row outside CI. At ss with bcs passives, 105 C
and 1.14 V, the trimmed part reaches 4.184 GHz at V_CTL 1.1 V against 4.25 GHz, because the
top-end pull's resistor-set offsets hold it off there. In ten mismatch samples at ss, 105 C and
1.26 V, three trimmed samples give 3.754 to 3.789 GHz at V_CTL 0.5 V against 3.75 GHz. The plots ``plots/tuning.png`` and ``plots/lsb.png`` are drawn by
``figring/plots.py`` from the logs of the CI run named in the README.
