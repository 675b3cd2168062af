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
* one's bias. The rail starts near where this code will settle, because a rail
* released from the ring's balance point kicks the header gate, and that takes
* 10 ns to settle. The start is the last two codes' rails extrapolated, each
* the mean over its last 3 ns, since the last sample carries the ring's ripple
* and the last code's rail alone sits one step low. Code 0 runs once first to
* find its own rail.
.control
let index = 0
tran 5p 9n
meas tran railnow avg v(xdut.xcore.rail) from=6n to=9n
set railprev = "$&railnow"
while index < 64
  meas tran railnow avg v(xdut.xcore.rail) from=6n to=9n
  let railnext = 2 * railnow - $railprev
  set railprev = "$&railnow"
  alterparam railic = $&railnext
  destroy all
  alterparam code = $&index
  reset
  tran 5p 9n
  wrdata lsb_$&index v(xdut.ring)
  let index = index + 1
end
.endc
.end
