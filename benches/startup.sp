* figring startup: enable to settled frequency
* ==============================================================================
* startup.sp
* Enable to 1% of final frequency
* ==============================================================================

.include macro.spice
.param code=32 vctl=0.8 held=1 ten=10n
.tran 5p 300n
.save v(xdut.ring)

.control
run
wrdata startup.txt v(xdut.ring)
.endc
.end
