* figring standby: supply current with EN low and IREF present
* ==============================================================================
* standby.sp
* Supply current while disabled
* ==============================================================================

.include macro.spice
.param code=63 vctl=1.1 held=1 ten=1u
.save i(vsupply)

* The current is taken from a transient, because an operating point can settle
* the held ring in a state that a real part never reaches. Code 63 and the top
* of V_CTL give the most current that EN must cut.
.control
tran 20p 20n
meas tran supply avg i(vsupply) from=10n to=20n
let standby_ua = -supply * 1e6
print standby_ua
.endc
.end
