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
