figring standby split deck
* ==============================================================================
* standby_split.sp
* Standby current of each block
* ==============================================================================

.include $ROOT/cells/figring_core.spice
.include $ROOT/cells/figring_dac.spice
.include $ROOT/cells/figring_bias.spice
.include $ROOT/cells/figring_driver.spice
.include $ROOT/cells/figring_detect.spice
.include $ROOT/benches/antenna.spice

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply and pins, as the standby bench sets them
* ------------------------------------------------------------------------------

* Code 63 and V_CTL 1.1 V with EN low, as in standby.sp. Each block takes
* its supply through its own 0 V source, so the sum of the five is the
* macro's current less the reference pin's.
VSUPPLY    VDD      0        {vdd}
VDET       VDD      VDDDET   0
VCORE      VDD      VDDCORE  0
VDAC       VDD      VDDDAC   0
VBIAS      VDD      VDDBIAS  0
VDRIVER    VDD      VDDDRV   0

VCTLSRC    VCTL     0        1.1
IREFSRC    IREF     0        10u
RREF       IREF     0        1meg
CREF       IREF     0        0.2p
VEN        EN       0        0
VCODE      CODE     0        {vdd}

* ------------------------------------------------------------------------------
* Blocks, wired as cells/figring.spice wires them
* ------------------------------------------------------------------------------

* Keep these lines in step with the top cell. The wire loads are left out,
* since they carry no DC current.
XDETECT    VDDDET   0  IREF  EN  ENI  figring_detect
XCORE      VDDCORE  0  VBP  ENB  RING  IREF  NR  NF  N0  N1  N2  N3  N4  N5  IAUX  figring_core
XDAC       VDDDAC   0  IREF  CODE  CODE  CODE  CODE  CODE  CODE  ENI  ISUM  NR  NF  N0  N1  N2  N3  N4  N5  figring_dac
XBIAS      VDDBIAS  0  VCTL  ISUM  IAUX  VBP  ENI  ENB  IREF  figring_bias
XDRIVER    VDDDRV   0  RING  OUT  ENB  figring_driver
XANT       OUT      0  figring_antenna

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* A transient, as in standby.sp, because an operating point can settle the
* held ring in a state that a real part never reaches.
.control
set num_threads=1
tran 20p 20n
meas tran total_ua    avg i(VSUPPLY)  from=10n to=20n
meas tran detect_ua   avg i(VDET)     from=10n to=20n
meas tran core_ua     avg i(VCORE)    from=10n to=20n
meas tran dac_ua      avg i(VDAC)     from=10n to=20n
meas tran bias_ua     avg i(VBIAS)    from=10n to=20n
meas tran driver_ua   avg i(VDRIVER)  from=10n to=20n
let total  = -total_ua * 1e6
let detect = detect_ua * 1e6
let core   = core_ua * 1e6
let dac    = dac_ua * 1e6
let bias   = bias_ua * 1e6
let driver = driver_ua * 1e6
print total detect core dac bias driver
.endc
.end
