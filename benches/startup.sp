* figring startup: enable to settled frequency
* ==============================================================================
* startup.sp
* Enable to 1% of final frequency
* ==============================================================================

.include macro.spice
.param code=32 vctl=0.8 held=1 ten=10n
* The run stops at 200 ns and its final frequency is read from 150 ns,
* 140 ns after enable and seven times the slowest node's 20 ns.
.tran 5p 200n
.save v(xdut.ring)

.control
run
wrdata startup.txt v(xdut.ring)
.endc
.end
