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
* 10 ns to settle. From code 2 on, the start is the last two codes' rails
* extrapolated, each the mean over its last 3 ns, since the last sample carries
* the ring's ripple and the last code's rail alone sits one step low. Codes 1
* and 0 run once first to find their own rails.
.control
let index = 0
alterparam code = 1
reset
tran 5p 11n
meas tran railnow avg v(xdut.xcore.rail) from=8n to=11n
set railone = "$&railnow"
destroy all
alterparam code = 0
reset
tran 5p 11n
meas tran railnow avg v(xdut.xcore.rail) from=8n to=11n
set railnext = "$&railnow"
while index < 64
  alterparam railic = $railnext
  destroy all
  alterparam code = $&index
  reset
  tran 5p 11n
  wrdata lsb_$&index v(xdut.ring)
  meas tran railnow avg v(xdut.xcore.rail) from=8n to=11n
  if index = 0
    set railnext = "$railone"
  else
    let railguess = 2 * railnow - $railprev
    set railnext = "$&railguess"
  end
  set railprev = "$&railnow"
  let index = index + 1
end
.endc
.end
