figring core and bias generator block deck
* ==============================================================================
* core_bias.sp
* Core and bias frequency, current and settling
* ==============================================================================

.include $ROOT/cells/figring_bias.spice
.include $ROOT/cells/figring_core.spice
.include $ROOT/cells/figring_driver.spice
.include $ROOT/benches/antenna.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

.param idac  = 20u    $ code 32 and 8 floor units
.param vctl  = 0.8

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------

* package
VSUPPLY  SUPPLY   0        {vdd}
RPACKAGE SUPPLY   PACKAGE  0.5
LPACKAGE PACKAGE  VDD      1n

* current sense
VSENSERING  VDD  VDDRING  0
VSENSEBIAS  VDD  VDDBIAS  0

* enable, rising at 10 ns
VENABLE  ENSOURCE  0   PULSE(0 {vdd} 10n 50p 50p 1 2)
RENABLE  ENSOURCE  EN  1k

* tuning voltage
VCONTROL  CTLSOURCE  0     {vctl}
RCONTROL  CTLSOURCE  VCTL  10k
CCONTROL  VCTL       0     1p

* trim DAC outputs
* The steering stand-in is an ideal current source with no parallel resistor,
* because 1 Mohm would add 0.5 to 0.8 uA, more than one DAC unit. ISUM follows
* EN, since the DAC steers every unit to VSS while EN is low. The core's own
* units give IAUX, with the reference units as a diode on IREF.
IDAC       VDD       ISUM     PULSE(0 {idac} 10n 50p 50p 1 2)
VSENSEREF  IREF      IREFSINK 0
IREFS      IREFSINK  0        10u
VDRAINS    DRAINS    0        0.6

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

XBIAS    VDDBIAS  0  VCTL  ISUM  IAUX  VBP  EN  ENB  IREF  figring_bias
XCORE    VDDRING  0  VBP   ENB   RING  IREF  IREF  DRAINS  DRAINS  DRAINS  DRAINS  DRAINS  DRAINS  DRAINS  IAUXCORE  figring_core
VSENSEAUX  IAUXCORE  IAUX  0
XDRIVER  VDD      0  RING  OUT   ENB   figring_driver
XANTENNA OUT      0  figring_antenna

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4
.save v(RING) v(ISUM) i(VSENSERING) i(VSENSEBIAS) v(VDDRING) v(xcore.rail)
.save i(VSENSEREF) i(VSENSEAUX) i(VDRAINS)

.control
set num_threads=1

* settings
* The first setting keeps the deck's idac and vctl, so its two entries
* below are placeholders. The others are code 0 at 0.5 V and code 63 at 1.1 V.
compose idacs values 0 4e-6 35.5e-6
compose vctls values 0 0.5 1.1
compose stops values 60e-9 150e-9 60e-9
set tags = ( main low high )
let index = 0

foreach tag $tags

  * run one setting from the held state
  if index > 0
    let value = idacs[index]
    alterparam idac = $&value
    let value = vctls[index]
    alterparam vctl = $&value
    reset
  end
  let value = stops[index]
  tran 2p $&value

  * crossing level, half the settled rail
  * Take the time average over the second half of the run. A plain mean of
  * the samples would count the disabled rail before 10 ns and weight the
  * samples crowded at the edges.
  let tsettled = value / 2
  meas tran railavg avg v(xcore.rail) from=$&tsettled to=$&value
  let half = 0.5 * railavg

  * count rising crossings
  * A failed measure keeps its old value, so each one is preset to -1
  * and the count stops at the first that does not find its edge.
  let count = 0
  let edge = 1
  while edge < 2000
    let tcross = -1
    meas tran tcross when v(ring)=$&half rise=$&edge
    if tcross < 0
      break
    end
    let count = edge
    let edge = edge + 1
  end

  if count < 25
    echo "f_{$tag}_ghz = failed"
  else

    * final window of 16 cycles, halves of 8
    let edge = count - 16
    meas tran tstart when v(ring)=$&half rise=$&edge
    let edge = count - 8
    meas tran tmiddle when v(ring)=$&half rise=$&edge
    meas tran tend when v(ring)=$&half rise=$&count
    let frequency = 16 / (tend - tstart)
    let first = 8 / (tmiddle - tstart)
    let second = 8 / (tend - tmiddle)

    * window figures
    meas tran ringmax max v(ring) from=$&tstart to=$&tend
    meas tran ringmin min v(ring) from=$&tstart to=$&tend
    meas tran icore avg i(vsensering) from=$&tstart to=$&tend
    meas tran iref avg i(vsenseref) from=$&tstart to=$&tend
    meas tran iaux avg i(vsenseaux) from=$&tstart to=$&tend
    meas tran idrains avg i(vdrains) from=$&tstart to=$&tend
    meas tran ibias avg i(vsensebias) from=$&tstart to=$&tend
    meas tran isum avg v(isum) from=$&tstart to=$&tend
    meas tran ripple pp v(vddring) from=$&tstart to=$&tend

    * settling, last cycle outside 1% of the final frequency
    let settle = 0
    let edge = 2
    let tprevious = -1
    meas tran tprevious when v(ring)=$&half rise=1
    while edge <= count
      meas tran tcross when v(ring)=$&half rise=$&edge
      if abs(1 / (tcross - tprevious) / frequency - 1) > 0.01
        let settle = tcross - 10e-9
      end
      let tprevious = tcross
      let edge = edge + 1
    end

    let frequency = frequency / 1e9
    let first = first / 1e9
    let second = second / 1e9
    let halves = abs(first - second) * 1e3

    * ring current
    * The core's supply also feeds its DAC unit array, so the header current
    * is the core current less the units' current into IREF, IAUX and DRAINS.
    let iunits = (iref + iaux + idrains) * 1e6
    let icore = icore * 1e6
    let iring = icore - iunits
    let ibias = ibias * 1e6
    let settle = settle * 1e9
    let swing = ringmax - ringmin
    let ripple = ripple * 1e3
    echo "f_{$tag}_ghz = $&frequency"
    echo "f_{$tag}_first_ghz = $&first"
    echo "f_{$tag}_second_ghz = $&second"
    echo "halves_{$tag}_mhz = $&halves"
    echo "cycles_{$tag} = $&count"
    echo "swing_{$tag} = $&swing"
    echo "settle_{$tag}_ns = $&settle"
    echo "i_ring_{$tag}_ua = $&iring"
    echo "i_core_{$tag}_ua = $&icore"
    echo "i_units_{$tag}_ua = $&iunits"
    echo "rail_{$tag} = $&railavg"
    echo "i_bias_{$tag}_ua = $&ibias"
    echo "v_isum_{$tag} = $&isum"
    echo "ripple_{$tag}_mv = $&ripple"
    if index = 0
      echo "freq_ghz = $&frequency"
      echo "i_ring_ua = $&iring"
      echo "i_bias_ua = $&ibias"
      echo "v_isum = $&isum"
    end
  end

  let index = index + 1
end

.endc

.end
