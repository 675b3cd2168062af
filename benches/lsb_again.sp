* figring lsb again: one trim code over a longer run
* ==============================================================================
* lsb_again.sp
* One trim code again, from its own means
* ==============================================================================

.include macro.spice
.param code=0 vctl=0.8 held=0
.param ringic=0.45 railic=0.9 plateic=0.6 gateic=0.6
.param ten=1u

* A code whose lsb window has not settled runs here again for 16 ns and is
* read from 10 ns (post.py). run_deck.py sets the code and starts the slow
* nodes at the means that the lsb run logged for this same code, which sit
* nearer its settled state than the last code's.
.ic v(xdut.ring)={ringic} v(xdut.xcore.node2)=0 v(xdut.xcore.rail)={railic}
+   v(xdut.xdriver.plate)={plateic} v(xdut.xdriver.gate1)={gateic}
.save v(xdut.ring)

.control
tran 5p 16n
wrdata lsb_again v(xdut.ring)
.endc
.end
