.. ==============================================================================
.. datasheet.rst
.. figring trimmed ring VCO, first cut
.. ==============================================================================

figring: trimmed 3.1 to 5.1 GHz ring VCO for IHP SG13G2
========================================================

1. Description
--------------

figring is a current-starved three-stage ring oscillator with a 6-bit trim DAC, an output
driver and an AC-coupled output for a 50 ohm antenna. It is built from sg13_lv devices for a
1.14 to 1.26 V supply over -40 to 105 C. The frequency is set by one bias current, I_B, the
sum of I_CTL from V_CTL and I_DAC from the trim code. I_DAC is a multiple of a unit taken from
the 10 uA reference, so a trim set once at 25 C cancels process spread without adding a
threshold-dependent drift of its own. The macro has no digital logic, no feedback amplifier
and no self-biased block. Start-up is the ring's own start from enable.

This datasheet describes the first cut. Every figure comes from the schematic netlists with
estimated wire loads, in the run of all seven sign-off benches of 2026-12-22 named in the
README, unless a block deck is named. Rows that the first cut misses are listed in section 6.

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
     - 10 uA drawn out of the pin toward VSS
     - current source with 1 Mohm and 0.2 pF in parallel
   * - D0 to D5
     - input
     - trim code, D5 is the MSB, static
     - logic at the supply level through 1 kohm
   * - EN
     - input
     - high runs the VCO; low holds the ring and steers every DAC unit to VSS
     - logic through 1 kohm, 50 ps edges
   * - OUT
     - output
     - AC-coupled RF output
     - 50 ohm in parallel with 100 fF

3. Operation
------------

3.1 Blocks
~~~~~~~~~~

The bias generator drives a triode NMOS from V_CTL, with its drain held near 0.25 V by an
NMOS cascode biased from IAUX, and copies that current into ISUM. ISUM is a wide NMOS diode
where I_DAC joins. Separate mirrors from ISUM set VBP and VBN. The ring's three inverters share
one starving PMOS and one starving NMOS, which make two virtual rails. The two untapped ring
nodes carry a dummy of the driver's first inverter. The driver is three tapered inverters, a
poly resistor of about 280 ohm and a cap_cmim of 38.5 um by 38.5 um (2.23 pF at typical,
2.01 pF at the bcs corner) in series to OUT.

The trim DAC has a PMOS reference diode of 20 unit devices at IREF, so one unit carries
IREF/20. The 63 code units and 4 floor units each steer through a PMOS cascode and a switch
pair to IOUT or to VSS. Two more units feed IAUX. While EN is low every unit is steered to VSS,
so the array stays saturated and its common gate does not move at enable.

3.2 Enable and hold
~~~~~~~~~~~~~~~~~~~

While EN is low, RING and NODE3 are pulled low, VBN is pulled to VSS and VBP to VDD, and the
control current is cut. When EN rises, the ring starts from this defined state. The table
below gives the time from EN to the last cycle outside 1% of the final frequency, at code 32.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_CTL 0.5 V
     - V_CTL 1.1 V
   * - tt
     - 7.6 ns (2.966 GHz)
     - 7.7 ns (4.275 GHz)
   * - ss_cold
     - 11.0 ns (1.688 GHz)
     - 6.7 ns (2.930 GHz)
   * - ff_hot
     - 5.9 ns (4.677 GHz)
     - 8.1 ns (5.796 GHz)

3.3 Trim procedure
~~~~~~~~~~~~~~~~~~

The production trim runs at 25 C and 1.2 V with V_CTL at 0.8 V. Frequencies are measured at
codes 0, 16, 32, 48 and 63. ``figring.trim`` interpolates the code nearest 4.0 GHz, that code
and both neighbours are measured, and the measured code nearest 4.0 GHz is kept. A tie goes to
the lower code. The search refuses malformed values, codes outside 0 to 63, repeated codes,
frequencies that do not rise with code, and a target outside the measured span. At tt the
search picks code 41, which gives 4.006 GHz.

4. Characteristics
------------------

The table below gives the frequency against trim code at V_CTL 0.8 V, 25 C for tt and at
each corner's own supply and temperature otherwise.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 63
     - Largest step
     - Smallest step
   * - tt
     - 3.064 GHz
     - 4.287 GHz
     - 31.4 MHz
     - 11.2 MHz
   * - ss_cold
     - 1.623 GHz
     - 2.862 GHz
     - 29.6 MHz
     - 11.8 MHz
   * - ff_hot
     - 4.668 GHz
     - 5.889 GHz
     - 32.3 MHz
     - 11.4 MHz
   * - tt, 10 mismatch samples
     - 2.916 to 3.254 GHz
     - 4.156 to 4.356 GHz
     - 28.3 to 32.2 MHz
     - 9.7 to 12.1 MHz

Every corner and every sample is monotonic. The lowest and highest settings are given next.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, V_CTL 0.5 V
     - Code 63, V_CTL 1.1 V
     - V(ISUM) at code 63
   * - tt
     - 1.493 GHz
     - 4.579 GHz
     - 0.374 V
   * - ss_cold
     - 0.474 GHz
     - 3.204 GHz
     - 0.455 V
   * - ff_hot
     - 3.217 GHz
     - 6.161 GHz
     - 0.281 V

After the trim at tt (code 41), V_CTL tunes the macro as follows. The output figures are at
the V_CTL that gives each band frequency, interpolated from runs at fixed V_CTL.

.. list-table::
   :header-rows: 1

   * - Frequency
     - V_CTL
     - Output power
     - H2 rejection
     - H3 rejection
     - DC power
   * - 3.762 GHz
     - 0.690 V
     - -22.24 dBm
     - 10.0 dB
     - 27.7 dB
     - 0.618 mW
   * - 4.001 GHz
     - 0.797 V
     - -22.93 dBm
     - 10.0 dB
     - 27.2 dB
     - 0.640 mW
   * - 4.253 GHz
     - 0.963 V
     - -23.73 dBm
     - 9.9 dB
     - 26.3 dB
     - 0.670 mW

At ff, -40 C and 1.26 V the trim picks code 0 (3.987 GHz), the output power is -18.56 to
-18.02 dBm across the band and H2 rejection is 7.76 dB. Supply pushing after the trim at tt is
5.60 GHz/V.

The plots below are generated by ``figring/plots.py`` from the logs of the same run.

.. image:: plots/lsb.png

.. image:: plots/tuning.png

5. Block figures
----------------

The block decks in ``benches/blocks/`` were run outside sign-off while the blocks were sized.
The DAC deck gives a unit of 0.532 uA at tt (the bench's 1 Mohm adds to IREF), steps of
1.000 unit within 0.001 at tt, ss_cold and ff_hot, a unit sigma of 1.06 to 1.11% over ten
seeds at tt, 88 mV of unit saturation margin at ss_cold with IOUT at 0.6 V, and 48 uA of
supply current at every code. The driver deck, fed by a full-swing sine, gives -19.4 dBm at tt
and 4.0 GHz, -15.0 to -15.4 dBm at ff, -40 C, 1.26 V, and -25.3 to -28.8 dBm at ss_cold and
ss, 105 C, 1.14 V.

6. Limitations of the first cut
-------------------------------

The first cut misses range_low at ff_hot and range_high at ss_cold and tt. The trim search
cannot reach 4.0 GHz at the ss and ff process corners, because the process spread at code 32
(2.93 GHz at ss to 4.88 GHz at ff, 25 C, 1.2 V) is larger than the trim range of 1.23 GHz at
tt, so the band, output and harmonic rows are not measured there. At tt, supply pushing of 5.6 GHz/V moves the band edges outside
band_low and band_high. The review of the first-cut changes traces both the pushing and the
small upper tuning to the shared starving rails, whose devices sit in triode. The model, the
core layout and the planted faults are not built. ``signoff/pending`` lists every open row
and part with its figure.
