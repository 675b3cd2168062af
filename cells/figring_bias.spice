* ==============================================================================
* figring_bias.spice
* Starving bias from V_CTL and trim current
* ==============================================================================

.subckt figring_bias VDD VSS VCTL ISUM IAUX VBP VBN EN ENB

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------

XMENABLEP  ENB  EN  VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ drives hold and pull-down gates
XMENABLEN  ENB  EN  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Control current
* ------------------------------------------------------------------------------

* cascode bias
XMAUX     IAUX    IAUX  OFFSET  VSS  sg13_lv_nmos  w=0.3u   l=0.3u  ng=1   $ cascode density at 12 uA
XMOFFSET  OFFSET  IAUX  VSS     VSS  sg13_lv_nmos  w=0.15u  l=4u    ng=1   $ 0.23 V at 1 uA, tt

* triode and cascode
* The triode drain is held at 0.2 to 0.3 V rather than 0.15 V. A DC sweep
* at L 0.3u gave I(1.1 V)/I(0.8 V) of 2.0 at 0.25 V against 1.8 at 0.15 V
* (tt), and the V_CTL tuning above 0.8 V needs the steeper law.
XMTRIODE   DRAIN    VCTL  VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.4u   ng=1   $ 11 uA at V_CTL 0.8 V, tt
XMCASCODE  CASCODE  IAUX  DRAIN    VSS  sg13_lv_nmos  w=3.6u   l=0.3u   ng=1   $ 12x auxiliary diode, DRAIN near OFFSET
XMSWITCH   CONTROL  EN    CASCODE  VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ cuts I_CTL while disabled

* PMOS mirror into ISUM
XMDIODE   CONTROL  CONTROL  VDD  VDD  sg13_lv_pmos  w=4u  l=0.5u  ng=2   $ 18 uA at 0.64 V, ss_cold
XMCOPY1   ISUM     CONTROL  VDD  VDD  sg13_lv_pmos  w=4u  l=0.5u  ng=2   $ ratio 2 into ISUM
XMCOPY2   ISUM     CONTROL  VDD  VDD  sg13_lv_pmos  w=4u  l=0.5u  ng=2
XMCONTROLOFF  CONTROL  EN  VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Summing diode
* ------------------------------------------------------------------------------

XMSUM  ISUM  ISUM  VSS  VSS  sg13_lv_nmos  w=20u  l=0.3u  ng=4   $ 0.45 V at 69 uA, ss_cold

* ------------------------------------------------------------------------------
* Starving bias
* ------------------------------------------------------------------------------

* PMOS diode
XMMIRRORP  VBP  ISUM  VSS  VSS  sg13_lv_nmos  w=6.6u    l=0.3u   ng=2   $ 0.33 of ISUM, 3.95 GHz at code 32
XMDIODEP   VBP  VBP   VDD  VDD  sg13_lv_pmos  w=1.875u  l=0.13u  ng=1   $ ring starving PMOS over 16

* NMOS diode
XMMIRRORN  VBN  VBP   VDD  VDD  sg13_lv_pmos  w=1.875u  l=0.13u  ng=1   $ equals PMOS diode
XMDIODEN   VBN  VBN   VSS  VSS  sg13_lv_nmos  w=1.25u   l=0.13u  ng=1   $ ring starving NMOS over 16

* disable pulls
XMVBPOFF  VBP  EN   VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMVBNOFF  VBN  ENB  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

.ends figring_bias
