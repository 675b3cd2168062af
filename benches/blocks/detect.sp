figring_detect block deck
* ==============================================================================
* detect.sp
* Detector states, trip current and enable delay
* ==============================================================================

.include $ROOT/cells/figring_core.spice
.include $ROOT/cells/figring_dac.spice
.include $ROOT/cells/figring_detect.spice

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* iref and rref set the pin. An open pin is iref 0 and rref 1 Tohm.
.param iref = 10u
.param rref = 1meg

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------

VSUPPLY    VDD      0        {vdd}
VSENSE     VDD      VDDDET   0

* reference current drawn out of the pin
IREFS      IREFB    0        {iref}
RREFS      IREFB    0        {rref}
CREFS      IREFB    0        0.2p
VMREF      IREF     IREFB    0

* enable through 1 kohm, rising at 2 ns
VENABLE    ENSOURCE 0        pwl(0 0 2n 0 2.05n {vdd})
RENABLE    ENSOURCE ENIN     1k

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

* The core's units and the DAC's reference diode and cascode set IREF as in
* the macro. Every DAC output and IAUX go to fixed drains, and the header and
* hold are off.
XCORE      VDD  0  VDD  VDD  RING  IREF  NR  NF  N0  N1  N2  N3  N4  N5  DRAINS  figring_core
XDAC       VDD  0  IREF  VDD  VDD  VDD  VDD  VDD  VDD  ENOUT  DRAINS  NR  NF  N0  N1  N2  N3  N4  N5  figring_dac
VDRAINS    DRAINS   0        0.6
XDETECT    VDDDET  0  IREF  ENIN  ENOUT  figring_detect

* enable net, 14 um of enable gates in the DAC and bias plus 5 fF of route
CENABLE    ENOUT    0        25f

.save v(VDD) v(IREF) v(ENIN) v(ENOUT) v(xdetect.present) i(VSENSE) i(VMREF)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Reference present, enable high
* ------------------------------------------------------------------------------

tran 2p 6n
meas tran present_ref_v  find v(xdetect.present) at=6n
meas tran enout_ref_v    find v(enout)           at=6n
meas tran iref_ref_v     find v(iref)            at=6n
meas tran idet_ref       find i(vsense)          at=6n
let half = v(vdd)[0] / 2
meas tran enable_delay   trig v(enin) val=$&half rise=1 targ v(enout) val=$&half rise=1
let detector_ref_ua  = idet_ref * 1e6
let enable_delay_ps  = enable_delay * 1e12
print present_ref_v enout_ref_v iref_ref_v detector_ref_ua enable_delay_ps
destroy all

* ------------------------------------------------------------------------------
* Reference open, enable high
* ------------------------------------------------------------------------------

alterparam iref = 0
alterparam rref = 1e12
reset
tran 2p 6n
meas tran present_open_v find v(xdetect.present) at=6n
meas tran enout_open_v   find v(enout)           at=6n
meas tran iref_open_v    find v(iref)            at=6n
meas tran idet_open      find i(vsense)          at=6n
let detector_open_ua = idet_open * 1e6
print present_open_v enout_open_v iref_open_v detector_open_ua
destroy all

* ------------------------------------------------------------------------------
* Trip current
* ------------------------------------------------------------------------------

* The pin current is swept with the 1 Mohm in place, so the trip is read from
* the current into the reference diode. The copy carries a tenth of it, so a
* tenth of the trip is the sink current with PRESENT at half the supply.
alterparam iref = 0
alterparam rref = 1meg
reset
dc irefs 0 10u 0.02u
let half = v(vdd)[0] / 2
meas dc trip find i(vmref) when v(xdetect.present)=$&half rise=1
let trip_ua      = trip * 1e6
let sink_half_ua = trip_ua / 10
let margin       = 10 / trip_ua
print trip_ua sink_half_ua margin
.endc

.end
