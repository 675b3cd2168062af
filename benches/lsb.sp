* figring lsb: frequency at every trim code
* ==============================================================================
* lsb.sp
* Frequency at each of the 64 trim codes
* ==============================================================================

.include macro.spice
.param code=0 vctl=0.8 held=0
.param ringic=0.45 railic=0.9 plateic=0.6 gateic=0.6

* EN stays high for the whole run. Its ramp sits after the last sample,
* because a breakpoint inside the window bends one period by up to 4 MHz.
.param ten=1u

* Slow nodes start near where this code will settle: the rail, and the
* driver's coupling plate and input gate, whose 2 to 4 ns time constants
* otherwise drift the ring by over 1 MHz across the window. RING starts at
* its own mean, so that the input capacitor holds its running charge, and
* the next stage's node starts at VSS to kick the ring off.
.ic v(xdut.ring)={ringic} v(xdut.xcore.node2)=0 v(xdut.xcore.rail)={railic}
+   v(xdut.xdriver.plate)={plateic} v(xdut.xdriver.gate1)={gateic}
.save v(xdut.ring) v(xdut.xcore.rail) v(xdut.xdriver.plate) v(xdut.xdriver.gate1)

* Each code starts from its own operating point, so no code inherits the last
* one's bias. From code 2 on, the rail starts at the last two codes' rails
* extrapolated, each the mean over the end of its run, since the last sample
* carries the ring's ripple and the last code's rail alone sits one step low.
* The other nodes start at the last code's means. Codes 1 and 0 run once
* first to find their own values. Each code's own means go to the log as a
* state line, from which run_deck.py starts a code again (lsb_again.sp).
.control
set runstop = 10n
set meanfrom = 7n
let index = 0

alterparam code = 1
reset
tran 5p $runstop
meas tran railnow  avg v(xdut.xcore.rail)     from=$meanfrom to=$runstop
meas tran ringnow  avg v(xdut.ring)           from=$meanfrom to=$runstop
meas tran platenow avg v(xdut.xdriver.plate)  from=$meanfrom to=$runstop
meas tran gatenow  avg v(xdut.xdriver.gate1)  from=$meanfrom to=$runstop
set railone   = "$&railnow"
set ringnext  = "$&ringnow"
set platenext = "$&platenow"
set gatenext  = "$&gatenow"
destroy all

alterparam ringic  = $ringnext
alterparam plateic = $platenext
alterparam gateic  = $gatenext
alterparam code = 0
reset
tran 5p $runstop
meas tran railnow  avg v(xdut.xcore.rail)     from=$meanfrom to=$runstop
meas tran ringnow  avg v(xdut.ring)           from=$meanfrom to=$runstop
meas tran platenow avg v(xdut.xdriver.plate)  from=$meanfrom to=$runstop
meas tran gatenow  avg v(xdut.xdriver.gate1)  from=$meanfrom to=$runstop
set railnext  = "$&railnow"
set ringnext  = "$&ringnow"
set platenext = "$&platenow"
set gatenext  = "$&gatenow"

while index < 64
  alterparam railic  = $railnext
  alterparam ringic  = $ringnext
  alterparam plateic = $platenext
  alterparam gateic  = $gatenext
  destroy all
  alterparam code = $&index
  reset
  tran 5p $runstop
  wrdata lsb_$&index v(xdut.ring)
  meas tran railnow  avg v(xdut.xcore.rail)     from=$meanfrom to=$runstop
  meas tran ringnow  avg v(xdut.ring)           from=$meanfrom to=$runstop
  meas tran platenow avg v(xdut.xdriver.plate)  from=$meanfrom to=$runstop
  meas tran gatenow  avg v(xdut.xdriver.gate1)  from=$meanfrom to=$runstop
  echo lsb state $&index $&railnow $&ringnow $&platenow $&gatenow
  set ringnext  = "$&ringnow"
  set platenext = "$&platenow"
  set gatenext  = "$&gatenow"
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
