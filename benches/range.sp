* figring range: lowest and highest settings
* ==============================================================================
* range.sp
* Lowest and highest frequency settings
* ==============================================================================

.include macro.spice
.param code=0 vctl=0.5 held=0
.ic v(xdut.ring)=0
.save v(xdut.ring) v(xdut.isum)

* The slow point runs 150 ns, ten periods at 67 MHz, because its ring may run far below the band.
.control
tran 5p 150n
wrdata range_low.txt v(xdut.ring)
destroy all
alterparam code = 63
alterparam vctl = 1.1
reset
tran 2p 16n
wrdata range_high.txt v(xdut.ring) v(xdut.isum)
.endc
.end
