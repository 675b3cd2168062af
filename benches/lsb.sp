* figring lsb: frequency at every trim code
* ==============================================================================
* lsb.sp
* Frequency at each of the 64 trim codes
* ==============================================================================

.include macro.spice
.param code=0 vctl=0.8 held=0 railic=0.9
.ic v(xdut.ring)=0 v(xdut.xcore.rail)={railic}
.save v(xdut.ring) v(xdut.xcore.rail)

* Each code starts from its own operating point, so no code inherits the last
* one's bias. The rail starts where the code before it settled, because a rail
* released from the ring's balance point kicks the header gate, and that takes
* 10 ns to settle. The rail's mean over the last 3 ns is taken, not its last
* sample, which carries the ring's ripple. Code 0 runs twice, first to find
* its rail.
.control
let index = 0
tran 5p 8n
while index < 64
  meas tran railnext avg v(xdut.xcore.rail) from=5n to=8n
  alterparam railic = $&railnext
  destroy all
  alterparam code = $&index
  reset
  tran 5p 8n
  wrdata lsb_$&index v(xdut.ring)
  let index = index + 1
end
.endc
.end
