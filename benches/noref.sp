* figring noref: ring with IREF open and EN high
* ==============================================================================
* noref.sp
* Ring swing with the reference pin open
* ==============================================================================

.include macro.spice
.param code=32 vctl=0.8 held=0
.param iref=0 rref=1e12
.save v(xdut.ring) v(iref)

* Each run starts from the operating point with EN high, and the ring from
* one node low, as in the osc bench. Without the gate that point is the
* running loop at every locked corner. Do not start from an enable edge,
* because the loop then rests at zero current until leakage starts it, which
* took about 640 ns at tt, and a short run would pass without testing the gate.
* Each run reads the ring's swing over its last 10 ns, at the middle and at
* the top of V_CTL.
.ic v(xdut.ring)=0

* Keep 1 Tohm from every node to ground, at most 1.2 pA a node. Without it
* the detector's planted fault at ss_cold failed gmin and source stepping, and
* ngspice's transient operating point ran past the bench's 10 minutes in the
* clean-clone run at 5786621. With it the faulted run took 106 s.
.option rshunt=1e12
.control
tran 5p 40n
meas tran ring_top_0p8     max v(xdut.ring) from=30n to=40n
meas tran ring_bottom_0p8  min v(xdut.ring) from=30n to=40n
meas tran pin_v_0p8        avg v(iref)      from=30n to=40n
let swing_mv_0p8 = (ring_top_0p8 - ring_bottom_0p8) * 1e3
print swing_mv_0p8
set first = "$&swing_mv_0p8"

destroy all
alterparam vctl = 1.1
reset
tran 5p 40n
meas tran ring_top_1p1     max v(xdut.ring) from=30n to=40n
meas tran ring_bottom_1p1  min v(xdut.ring) from=30n to=40n
meas tran pin_v_1p1        avg v(iref)      from=30n to=40n
let swing_mv_1p1 = (ring_top_1p1 - ring_bottom_1p1) * 1e3

print swing_mv_1p1

* the larger of the two, which the row judges
let swing_mv = swing_mv_1p1
if $first > swing_mv_1p1
  let swing_mv = $first
end
print swing_mv
.endc
.end
