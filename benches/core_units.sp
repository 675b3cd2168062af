* figring core units: D5 current over the reference diode current
* ==============================================================================
* core_units.sp
* Unit array ratio through the reference diode
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
VDDS       VDD      0        {vdd}
IREFS      IREFB    0        dc 10u
RREFS      IREFB    0        1meg
CREFS      IREFB    0        0.2p
VMREF      IREF     IREFB    0

* Reference diode, drains of the reference units on their common gate
VMNR       NR       IREF     0

* ------------------------------------------------------------------------------
* Drains held at the cascode source level
* ------------------------------------------------------------------------------
VNF        NF       0        0.6
VN0        N0       0        0.6
VN1        N1       0        0.6
VN2        N2       0        0.6
VN3        N3       0        0.6
VN4        N4       0        0.6
VN5        N5       0        0.6
VAUX       IAUX     0        0.6

XDUT       VDD 0 IREF NR NF N0 N1 N2 N3 N4 N5 IAUX  figring_core

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
let ratio_n5 = i(vn5) / i(vmnr)
print ratio_n5
.endc
.end
