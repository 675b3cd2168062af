* ==============================================================================
* figring_bias.spice
* Header bias from V_CTL and trim current
* ==============================================================================

.subckt figring_bias VDD VSS VCTL ISUM IAUX VBP EN ENB IREF

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------

XMENABLEP  ENB  EN  VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ drives hold and pull gates
XMENABLEN  ENB  EN  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Triode drain reference
* ------------------------------------------------------------------------------

* IAUX enters above the replica diode, which also carries half of I_CTL. The
* sink below takes that half out again, so the resistor carries IAUX alone
* and the triode drain sits at IAUX times rppd whatever I_CTL does. IAUX
* flows whenever IREF does, so the loop never rests at zero current.
XRDRAIN1   VRES     VRESA    VSS  rppd  w=0.5u  l=47u   $ 4 x 25 kohm, 0.2 V at 2 uA
XRDRAIN2   VRESA    VRESB    VSS  rppd  w=0.5u  l=47u
XRDRAIN3   VRESB    VRESC    VSS  rppd  w=0.5u  l=47u
XRDRAIN4   VRESC    VSS      VSS  rppd  w=0.5u  l=47u

XMREPLICA  IAUX     IAUX     VRES  VSS  sg13_lv_nmos  w=2u  l=0.3u  ng=1   $ half the cascode at half its current
XMSINK     VRES     SINKGATE VSS   VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1   $ saturated at 0.2 V
XMSINKREF  SINKGATE SINKGATE VSS   VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Control current
* ------------------------------------------------------------------------------

* triode and cascode
XMTRIODE   DRAIN    VCTL     VSS      VSS  sg13_lv_nmos  w=0.35u l=1.5u   ng=1   $ narrow, so the trim span covers the process spread
XMCASCODE  CASCADE  IAUX     DRAIN    VSS  sg13_lv_nmos  w=4u    l=0.3u   ng=1   $ density of the replica
XMSWITCH   CONTROL  EN       CASCADE  VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ cuts I_CTL while disabled

* PMOS mirror
XMDIODE    CONTROL  CONTROL  VDD  VDD  sg13_lv_pmos  w=4u  l=0.5u  ng=2   $ I_CTL
XMCOPY1    ISUM     CONTROL  VDD  VDD  sg13_lv_pmos  w=4u  l=0.5u  ng=2   $ ratio 2 into ISUM
XMCOPY2    ISUM     CONTROL  VDD  VDD  sg13_lv_pmos  w=4u  l=0.5u  ng=2
XMREPCOPY  IAUX     CONTROL  VDD  VDD  sg13_lv_pmos  w=2u  l=0.5u  ng=1   $ half into the replica
XMSINKCOPY SINKGATE CONTROL  VDD  VDD  sg13_lv_pmos  w=2u  l=0.5u  ng=1   $ half into the sink
XMCONTROLOFF  CONTROL  EN  VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Summing diode and header bias
* ------------------------------------------------------------------------------

* floor current
* A fixed part of ISUM from the reference, beside the core's eight floor
* units. It lowers the step at code 0, where the ring's gain is highest,
* without moving the trim span. While EN is low it is steered to VSS, as
* the DAC steers its units, because a device left in triode on the common
* gate IREF moves that slow node at enable and the frequency takes over
* 100 ns to settle.
XMFLOOR     FLOORD  IREF  VDD     VDD  sg13_lv_pmos  w=16u  l=4u     ng=16   $ 16 DAC units on the reference gate
XMFLOORSW   ISUM    ENB   FLOORD  VDD  sg13_lv_pmos  w=2u   l=0.13u  ng=1
XMFLOORDUMP VSS     EN    FLOORD  VDD  sg13_lv_pmos  w=2u   l=0.13u  ng=1

* composite mirrors
* ISUM runs the NMOS in weak inversion, where a single device's current
* rises steeply with its drain voltage. VBPD moves with supply and
* temperature, so a plain mirror added 9% of I_B over the supply range and
* 7% from 25 to 105 C at ss. Each side is therefore a stack on one gate,
* whose wide top device holds the bottom one's drain near 70 mV on both sides.
XMSUMTOP    ISUM  ISUM  SUMX  VSS  sg13_lv_nmos  w=80u  l=0.3u  ng=16   $ 4x the bottom, so the bottom keeps 70 mV
XMSUM       SUMX  ISUM  VSS   VSS  sg13_lv_nmos  w=20u  l=0.3u  ng=4    $ low density, under 0.6 V at ss_cold

XMMIRRORTOP VBPD  ISUM  MIRX  VSS  sg13_lv_nmos  w=80u  l=0.3u  ng=16   $ same stack, so both bottoms see one drain
XMMIRROR    MIRX  ISUM  VSS   VSS  sg13_lv_nmos  w=20u  l=0.3u  ng=4    $ 1:1, 4.0 GHz inside the trim span at ss and ff
XMDIODEP    VBPD  VBPD  VDD   VDD  sg13_lv_pmos  w=20u  l=0.3u  ng=4    $ four header fingers, ratio 6 for speed

* series resistor to the header gate
* It lets the bypass pull the header gate to VSS without the diode carrying
* milliamperes. Keep it near 2 kohm, because with the header's gate and its
* Miller part it sets the slowest time constant of the macro (5 kohm gave
* 4 ns). The bypass then draws about 0.3 mA, at the top of V_CTL only.
XRSERIES   VBPD  VBP  VSS  rppd  w=2u    l=15u   $ about 2 kohm

XMVBPOFF   VBP   EN   VDD  VDD  sg13_lv_pmos  w=1u  l=0.13u  ng=1   $ header off while disabled

* ------------------------------------------------------------------------------
* Bypass at the top of the V_CTL range
* ------------------------------------------------------------------------------

* The header alone cannot pass the current for 5.1 GHz at ss_cold. Above
* five sixths of VDD on V_CTL, a comparator pulls the header gate to VSS.
* The threshold is a resistor ratio, so it does not move with process.

* threshold divider
XRTOP      VDD    VREF   VSS  rhigh  w=0.5u  l=22u   $ one of six equal segments
XRBOT1     VREF   VREFA  VSS  rhigh  w=0.5u  l=22u
XRBOT2     VREFA  VREFB  VSS  rhigh  w=0.5u  l=22u
XRBOT3     VREFB  VREFC  VSS  rhigh  w=0.5u  l=22u
XRBOT4     VREFC  VREFD  VSS  rhigh  w=0.5u  l=22u
XRBOT5     VREFD  VREFE  VSS  rhigh  w=0.5u  l=22u
XMDIVOFF   VREFE  EN     VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1   $ no divider current while disabled

* comparator, tail from ISUM
XMTAIL     TAIL   ISUM   VSS   VSS  sg13_lv_nmos  w=1u  l=0.3u  ng=1   $ ISUM over 13 to 22
XMPAIRA    OUTA   VCTL   TAIL  VSS  sg13_lv_nmos  w=2u  l=0.5u  ng=1
XMPAIRB    OUTB   VREF   TAIL  VSS  sg13_lv_nmos  w=2u  l=0.5u  ng=1
XMLOADA    OUTA   OUTA   VDD   VDD  sg13_lv_pmos  w=1u  l=0.5u  ng=1
XMLOADB    OUTB   OUTA   VDD   VDD  sg13_lv_pmos  w=1u  l=0.5u  ng=1

* level stage
* OUTB never falls below the tail node, so a PMOS and a current sink restore
* a full swing before the inverter.
XMLEVELP   LEVEL  OUTB   VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMLEVELN   LEVEL  ISUM   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.3u   ng=1   $ ISUM over 18 to 33
XMLEVELOFF LEVEL  EN     VDD   VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

XMBYPASSP  BYPASS LEVEL  VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMBYPASSN  BYPASS LEVEL  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

XMBYPASS   VBP    BYPASS VSS   VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ pulls the header gate to VSS

.ends figring_bias
