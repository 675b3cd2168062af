Driver draws current while EN is low
====================================

An operating point of the driver with IN held at 0 V draws 123 uA at tt,
20 uA at ss_cold, 352 uA at ff_hot, 69 uA at ss, 105 C, 1.14 V and 222 uA at
ff, -40 C, 1.26 V, against the 60 uA standby line for the whole macro. The
coupling capacitor isolates the first gate from the held ring, so the bias
resistor keeps it at its threshold, and the second and output inverters sit
near mid-rail as well. The driver's port list carries no enable. The mend
needs one, for example an NMOS driven by ENB that pulls the first gate to VSS
so that the chain rests at the rails, which recovers through the bias
resistor within a few nanoseconds of EN. That changes the port list and the
top level, so this case stays open.

The hold on the first gate was added later, and the bias resistor then sat across the
supply while EN was low, since the first inverter's output stayed at VDD. The driver drew
11 to 31 uA in standby runs of the schematic at tt, ss_cold and ff_hot.

Fix: a header driven by ENB cuts the first inverter from VDD, and a minimum NMOS pulls its
output to VSS, so both ends of the resistor rest at VSS. The header is sixteen times the
inverter's PMOS, because eight times moved the duty cycle 2.6 points at ss, -40 C, 4.25 GHz
and sixteen moved it 1.3. In lab standby runs of the schematic the driver then drew 0.1 to
5.7 uA, the leakage of its decoupling, and the macro 59.2 to 67.5 uA.
