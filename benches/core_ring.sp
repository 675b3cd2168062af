* figring core ring: ring frequency and unit ratio on the core alone
* ==============================================================================
* core_ring.sp
* Ring at a fixed header current, and the D5 unit ratio
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, header bias and hold
* ------------------------------------------------------------------------------
VDDS       VDD      0        {vdd}
* Header gate fixed for each corner, about 270 uA through the header
VBPS       VBP      0        {vbp}
VENB       ENB      0        0

* ------------------------------------------------------------------------------
* Reference diode, drains of the reference units on their common gate
* ------------------------------------------------------------------------------
IREFS      IREFB    0        dc 10u
RREFS      IREFB    0        1meg
CREFS      IREFB    0        0.2p
VMREF      IREF     IREFB    0
VMNR       NR       IREF     0

* ------------------------------------------------------------------------------
* Other drains held at the cascode source level
* ------------------------------------------------------------------------------
VNF        NF       0        0.6
VN0        N0       0        0.6
VN1        N1       0        0.6
VN2        N2       0        0.6
VN3        N3       0        0.6
VN4        N4       0        0.6
VN5        N5       0        0.6
VAUX       IAUX     0        0.6

* ------------------------------------------------------------------------------
* Core, with the driver's input as a fixed load on RING
* ------------------------------------------------------------------------------
CRING      RING     0        5f
XDUT       VDD 0 VBP ENB RING IREF NR NF N0 N1 N2 N3 N4 N5 IAUX  figring_core

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The ring starts from an operating point with RING held low.
.ic v(ring)=0
.tran 2p 12n
.save v(ring) i(vn5) i(vmnr)

.control
set num_threads=1
run

* Frequency from 15 rising crossings at half the ring's own swing, after 5 ns
meas tran ring_top    max v(ring) from=5n to=12n
meas tran ring_bottom min v(ring) from=5n to=12n
let half = (ring_top + ring_bottom) / 2
meas tran first_rise  when v(ring)=$&half rise=1  td=5n
meas tran last_rise   when v(ring)=$&half rise=16 td=5n
let ring_freq_ghz = 15 / (last_rise - first_rise) / 1e9
print ring_freq_ghz

* D5 current over the reference diode current, 32 over 20 units
meas tran i_n5 avg i(vn5)  from=5n to=12n
meas tran i_nr avg i(vmnr) from=5n to=12n
let ratio_n5 = i_n5 / i_nr
print ratio_n5
.endc
.end
