figring_driver block deck
* ==============================================================================
* driver.sp
* Driver output power, harmonics and supply current
* ==============================================================================

.include $ROOT/cells/figring_driver.spice
.include $ROOT/benches/antenna.spice

.param fin_mhz = 4000

* ------------------------------------------------------------------------------
* Supply through the package
* ------------------------------------------------------------------------------

Vsupply   vdd_pad 0       {vdd}
Rpackage  vdd_pad vdd_pin 0.5
Lpackage  vdd_pin VDD     1n

* ------------------------------------------------------------------------------
* Ring node stand-in
* ------------------------------------------------------------------------------

* Full-swing sine around VDD/2, behind 1 kohm for the ring stage's output.
Vring     ring_source 0   sin({vdd/2} {vdd/2} {fin_mhz*1e6})
Rring     ring_source IN  1k

* ------------------------------------------------------------------------------
* Device under test and antenna
* ------------------------------------------------------------------------------

Xdriver   VDD 0 IN OUT figring_driver
Xantenna  OUT 0 figring_antenna

.save v(OUT) v(Xdriver.stage2) v(VDD) v(vdd_pad) i(Vsupply)

* ------------------------------------------------------------------------------
* Three band frequencies
* ------------------------------------------------------------------------------

* Each frequency settles for 60 ns, then ngspice's fourier runs at an eighth of
* the input frequency, so that its last-period window spans exactly eight
* input periods. Harmonics 8, 16 and 24 of that grid are the fundamental,
* second and third. fourier numbers its result vectors by call, hence the
* counter.
.control
set nfreqs       = 25
set fourgridsize = 4096
let calls        = 0

foreach mhz 3750 4000 4250
  alterparam fin_mhz = $mhz
  reset

  let fin    = $mhz*1e6
  let period = 1/fin
  let settle = 60e-9
  let tstop  = settle + 8*period
  let fbase  = fin/8
  tran 0.5p $&tstop 0 0.5p

  * fundamental and harmonics
  fourier $&fbase v(OUT)
  let calls = calls + 1
  set count = "$&calls"
  let spectrum = fourier{$count}1[1]
  let first  = spectrum[8]
  let second = spectrum[16]
  let third  = spectrum[24]

  * duty cycle at the output inverter's input
  let half = v(vdd_pad)[0]/2
  meas tran last_rise when v(Xdriver.stage2)=$&half rise=last
  meas tran last_fall when v(Xdriver.stage2)=$&half fall=last
  let high = last_fall - last_rise + period*(last_rise gt last_fall)

  * supply current and ripple over the window
  meas tran supply_average avg i(Vsupply) from=$&settle to=$&tstop
  meas tran vdd_low  min v(VDD) from=$&settle to=$&tstop
  meas tran vdd_high max v(VDD) from=$&settle to=$&tstop

  let pout_dbm_{$mhz}         = 10*log10(first^2/(2*50)/1e-3)
  let h2_rejection_db_{$mhz}  = 20*log10(first/second)
  let h3_rejection_db_{$mhz}  = 20*log10(first/third)
  let duty_pct_{$mhz}         = 100*high/period
  let idd_ua_{$mhz}           = -1e6*supply_average
  let ripple_mv_{$mhz}        = 1e3*(vdd_high - vdd_low)
  print pout_dbm_{$mhz} h2_rejection_db_{$mhz} h3_rejection_db_{$mhz} duty_pct_{$mhz} idd_ua_{$mhz} ripple_mv_{$mhz}
end
.endc
