* figring lsb: frequency at every trim code
* ==============================================================================
* lsb.sp
* Frequency at each of the 64 trim codes
* ==============================================================================

.include macro.spice
.param code=0 vctl=0.8 held=0
.ic v(xdut.ring)=0
.save v(xdut.ring)

* Each code starts from its own operating point, so no code inherits the last one's bias.
.control
let index = 0
while index < 64
  alterparam code = $&index
  reset
  tran 5p 11n
  wrdata lsb_$&index v(xdut.ring)
  destroy all
  let index = index + 1
end
.endc
.end
