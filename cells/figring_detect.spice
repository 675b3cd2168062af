* ==============================================================================
* figring_detect.spice
* Reference-present detector gating the enable
* ==============================================================================

* ENOUT follows ENIN only while the reference current flows. With IREF open
* the bias loop could start without it and run the ring untrimmed, so the
* blocks stay disabled until PRESENT is high.
.subckt figring_detect VDD VSS IREF ENIN ENOUT

* ------------------------------------------------------------------------------
* Reference copy against a fixed sink
* ------------------------------------------------------------------------------

* Two DAC units on the common gate IREF give 1 uA at the 10 uA reference. The
* sink takes 0.08 to 0.23 uA over the corners whatever IREF does, so PRESENT
* rises near VDD with the reference and falls to VSS without it. The detector
* trips at 0.8 to 2.3 uA of reference.

* copy
* It sits in triode while PRESENT is high. Unlike a triode device whose drain
* follows EN, it does not move the slow node IREF at enable.
XMCOPY1    PRESENT  IREF     VDD      VDD      sg13_lv_pmos w=1u    l=4u    ng=1   $ DAC unit, 0.5 uA
XMCOPY2    PRESENT  IREF     VDD      VDD      sg13_lv_pmos w=1u    l=4u    ng=1   $ DAC unit, 0.5 uA

* sink stack, gates at VDD
* Its gates leak into the stack, so with IREF open PRESENT sits up to 0.18 V
* (ff_hot), still far below the inverter's threshold. Do not lengthen the
* stack for a smaller current, because the leakage grows with its gate area.
XMSINK1    PRESENT  VDD      SINK1    VSS      sg13_lv_nmos w=0.15u l=25u   ng=1   $ 0.14 uA at tt, a seventh of the copy
XMSINK2    SINK1    VDD      SINK2    VSS      sg13_lv_nmos w=0.15u l=25u   ng=1
XMSINK3    SINK2    VDD      SINK3    VSS      sg13_lv_nmos w=0.15u l=25u   ng=1
XMSINK4    SINK3    VDD      SINK4    VSS      sg13_lv_nmos w=0.15u l=25u   ng=1
XMSINK5    SINK4    VDD      SINK5    VSS      sg13_lv_nmos w=0.15u l=25u   ng=1
XMSINK6    SINK5    VDD      VSS      VSS      sg13_lv_nmos w=0.15u l=25u   ng=1

* ------------------------------------------------------------------------------
* Restoring inverters
* ------------------------------------------------------------------------------

XMRESTP1   PRESENTB PRESENT  VDD      VDD      sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ minimum, the only load on PRESENT
XMRESTN1   PRESENTB PRESENT  VSS      VSS      sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMRESTP2   READY    PRESENTB VDD      VDD      sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ minimum logic
XMRESTN2   READY    PRESENTB VSS      VSS      sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Enable gate
* ------------------------------------------------------------------------------

* NAND of READY and ENIN
XMNANDP1   GATEB    READY    VDD      VDD      sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ minimum logic
XMNANDP2   GATEB    ENIN     VDD      VDD      sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMNANDN1   GATEB    READY    STACK    VSS      sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMNANDN2   STACK    ENIN     VSS      VSS      sg13_lv_nmos w=0.5u  l=0.13u ng=1

* output inverter
XMOUTP     ENOUT    GATEB    VDD      VDD      sg13_lv_pmos w=2u    l=0.13u ng=1   $ 14 um of enable gates and the route
XMOUTN     ENOUT    GATEB    VSS      VSS      sg13_lv_nmos w=1u    l=0.13u ng=1

.ends figring_detect
