* figring osc: whole macro at code 32 and V_CTL 0.8 V
* ==============================================================================
* osc.sp
* Whole macro oscillating at mid code
* ==============================================================================

.include macro.spice
.param code=32 vctl=0.8 held=0

* ring starts from an operating point with one node low
.ic v(xdut.ring)=0
.tran 2p 16n
.save v(xdut.ring) i(vsupply)

.control
run
wrdata osc.txt v(xdut.ring) i(vsupply)
.endc
.end
