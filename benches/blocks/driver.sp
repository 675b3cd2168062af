figring_driver block deck
* ==============================================================================
* driver.sp
* Driver power, harmonics, duty cycle and input load
* ==============================================================================

.include $ROOT/cells/figring_driver.spice
.include $ROOT/benches/antenna.spice

.param fin_mhz    = 4000
.param rail_shift = 0

* ------------------------------------------------------------------------------
* Supply through the package
* ------------------------------------------------------------------------------

Vsupply   vdd_pad 0       {vdd}
Rpackage  vdd_pad vdd_pin 0.5
Lpackage  vdd_pin VDD     1n

* ------------------------------------------------------------------------------
* Ring stand-in
* ------------------------------------------------------------------------------

* rail estimate at 4 GHz
* The corner header names no process, so the rail reads the kit's oxide
* scale (1.04 at ss, 1.00 at tt, 0.96 at ff) to pick its process value.
* rail_shift moves the whole rail for the runs at its extremes.
.param process    = {(1 - sg13g2_lv_nmos_toxo)/0.04}
.param rail_25c   = {0.95 - 0.065*process + 0.015*process*process}   $ 1.03 ss, 0.95 tt, 0.90 ff

* rail through the header
* The rail falls 0.3 mV/K and rises at enable with the header's 3 ns time
* constant, so that the driver's input settles as it does when EN rises.
Brail     rail_source 0   V = ({rail_25c + rail_shift} - 0.3m*(temper - 25))*(1 - exp(-time/3n))
Rrail     rail_source RAIL 20

* previous stage's swing, VSS to the rail
Vedge     edge      0     pulse(0 1 0 40p 40p {0.5e-6/fin_mhz - 40p} {1e-6/fin_mhz})
Bdrive    drive_source 0  V = v(edge)*v(RAIL)
Rdrive    drive_source ring_gate 50

* ring stage at the driver's tap
XMPRING   RING      ring_gate RAIL RAIL sg13_lv_pmos w=2.7u l=0.13u ng=2
XMNRING   RING      ring_gate 0    0    sg13_lv_nmos w=1.8u l=0.13u ng=2

* next ring stage, its load and the wire
XMPNEXT   next      RING      RAIL RAIL sg13_lv_pmos w=2.7u l=0.13u ng=2
XMNNEXT   next      RING      0    0    sg13_lv_nmos w=1.8u l=0.13u ng=2
XMPLAST   last      next      RAIL RAIL sg13_lv_pmos w=2.7u l=0.13u ng=2
XMNLAST   last      next      0    0    sg13_lv_nmos w=1.8u l=0.13u ng=2
XWRING    RING      0         cparasitic c=2f

* input current sense
Vsense    RING      IN        0

* ------------------------------------------------------------------------------
* Device under test and antenna
* ------------------------------------------------------------------------------

Xdriver   VDD 0 IN OUT 0 figring_driver
Xantenna  OUT 0 figring_antenna

.save v(OUT) v(IN) v(RAIL) v(Xdriver.gate1) v(Xdriver.stage2) v(VDD) v(vdd_pad) i(Vsupply) i(Vsense)

* ------------------------------------------------------------------------------
* Three band frequencies
* ------------------------------------------------------------------------------

* Each frequency runs 40 ns from enable, then ngspice's fourier runs at an
* eighth of the input frequency, so that its last-period window spans exactly
* eight input periods. Harmonics 8, 16 and 24 of that grid are the
* fundamental, second and third. fourier numbers its result vectors by call,
* hence the counter. Row 1 of a result is the magnitude and row 2 the phase.
* The input load is the part of the fundamental current into IN that leads
* its voltage by 90 degrees, so it holds the coupling divider, the bias
* resistor and the first gate's Miller part at their real swing.
.control
set nfreqs       = 25
set fourgridsize = 4096
let calls        = 0

foreach mhz 3750 4000 4250
  alterparam fin_mhz = $mhz
  reset

  let fin    = $mhz*1e6
  let period = 1/fin
  let settle = 40e-9
  let tstop  = settle + 8*period
  let fbase  = fin/8
  tran 0.5p $&tstop 0 0.5p

  * output spectrum and input load
  fourier $&fbase v(OUT) v(IN) i(Vsense)
  let calls  = calls + 1
  set count  = "$&calls"
  let output = fourier{$count}1
  let input  = fourier{$count}2
  let load   = fourier{$count}3
  let first  = output[1][8]
  let second = output[1][16]
  let third  = output[1][24]
  let angle  = (load[2][8] - input[2][8])*pi/180
  let cin    = load[1][8]*sin(angle)/(2*pi*fin*input[1][8])

  * duty cycle at the output inverter's input, 10 and 20 ns after enable and last
  let half = v(vdd_pad)[0]/2
  meas tran rise_10    when v(Xdriver.stage2)=$&half rise=1    td=10n
  meas tran fall_10    when v(Xdriver.stage2)=$&half fall=1    td=10n
  meas tran rise_20    when v(Xdriver.stage2)=$&half rise=1    td=20n
  meas tran fall_20    when v(Xdriver.stage2)=$&half fall=1    td=20n
  meas tran last_rise  when v(Xdriver.stage2)=$&half rise=last
  meas tran last_fall  when v(Xdriver.stage2)=$&half fall=last
  let high    = last_fall - last_rise + period*(last_rise gt last_fall)
  let high_10 = fall_10 - rise_10 + period*(rise_10 gt fall_10)
  let high_20 = fall_20 - rise_20 + period*(rise_20 gt fall_20)

  * swings, rail and supply over the window
  meas tran in_low     min v(IN)              from=$&settle to=$&tstop
  meas tran in_high    max v(IN)              from=$&settle to=$&tstop
  meas tran gate_low   min v(Xdriver.gate1)   from=$&settle to=$&tstop
  meas tran gate_high  max v(Xdriver.gate1)   from=$&settle to=$&tstop
  meas tran rail       avg v(RAIL)            from=$&settle to=$&tstop
  meas tran supply     avg i(Vsupply)         from=$&settle to=$&tstop
  meas tran vdd_low    min v(VDD)             from=$&settle to=$&tstop
  meas tran vdd_high   max v(VDD)             from=$&settle to=$&tstop

  let pout_dbm_{$mhz}         = 10*log10(first^2/(2*50)/1e-3)
  let h2_rejection_db_{$mhz}  = 20*log10(first/second)
  let h3_rejection_db_{$mhz}  = 20*log10(first/third)
  let duty_pct_{$mhz}         = 100*high/period
  let duty_10ns_pct_{$mhz}    = 100*high_10/period
  let duty_20ns_pct_{$mhz}    = 100*high_20/period
  let idd_ua_{$mhz}           = -1e6*supply
  let pdc_uw_{$mhz}           = -1e6*supply*v(vdd_pad)[0]
  let cin_ff_{$mhz}           = 1e15*cin
  let in_swing_mv_{$mhz}      = 1e3*(in_high - in_low)
  let gate_swing_mv_{$mhz}    = 1e3*(gate_high - gate_low)
  let rail_mv_{$mhz}          = 1e3*rail
  let ripple_mv_{$mhz}        = 1e3*(vdd_high - vdd_low)
  print pout_dbm_{$mhz} h2_rejection_db_{$mhz} h3_rejection_db_{$mhz}
  print duty_pct_{$mhz} duty_10ns_pct_{$mhz} duty_20ns_pct_{$mhz}
  print idd_ua_{$mhz} pdc_uw_{$mhz} cin_ff_{$mhz} in_swing_mv_{$mhz} gate_swing_mv_{$mhz}
  print rail_mv_{$mhz} ripple_mv_{$mhz}
end
.endc
