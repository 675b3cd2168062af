* ==============================================================================
* antenna.spice
* Antenna load with pad and bump capacitance
* ==============================================================================

* Bench part only. Plain R and C are right here because the antenna and
* its pad sit outside the macro and are never drawn.

.subckt figring_antenna OUT VSS

Rantenna OUT VSS 50
Cpad     OUT VSS 100f

.ends figring_antenna
