* figring range: lowest and highest settings
* ==============================================================================
* range.sp
* Lowest and highest frequency settings
* ==============================================================================

.include macro.spice
.param code=0 vctl=0.5 held=0
.ic v(xdut.ring)=0
.save v(xdut.ring) v(xdut.isum)

* The fast point runs 74 ns and is read from 62 ns, because at ff_hot the
* top-end pull's mirror gate settles with a time constant near 20 ns. The
* extracted core there moved 2.6 MHz between the halves of a window at 38 to
* 50 ns, and a lab run of it 0.5 MHz at 62 to 74 ns.
*
* The slow point runs 40 ns, and again for 150 ns when its window from 30 ns
* holds fewer than eleven cycles, because its ring may run far below the band
* (ten periods at 67 MHz). The count takes rising crossings of half the
* window's top and may hold one edge more than post.py's, which still judges
* the window with its ten-cycle minimum.
.control
tran 5p 40n
let inside = time ge 30n
let top    = vecmax(v(xdut.ring) * inside)
let high   = v(xdut.ring) gt top / 2
let last   = length(high) - 1
let before = last - 1
let rises  = high[1,$&last] * (1 - high[0,$&before]) * inside[1,$&last]
let cycles = mean(rises) * last - 1
if cycles < 11
  echo "slow point: $&cycles cycles in 30 to 40 ns, run again for 150 ns"
  destroy all
  tran 5p 150n
end
wrdata range_low.txt v(xdut.ring)
destroy all
alterparam code = 63
alterparam vctl = 1.1
reset
tran 2p 74n
wrdata range_high.txt v(xdut.ring) v(xdut.isum)
.endc
.end
