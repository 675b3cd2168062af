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
* sink below takes 95% of that half out again, so the resistor carries IAUX
* and a fortieth of I_CTL, and the triode drain sits near IAUX times rppd.
* IAUX flows whenever IREF does, so the loop never rests at zero current.
* The sink pair and both copies are larger than the first cut's, because
* their mismatch lands in the resistor's current: its 2u/0.5u copies and
* 4u/0.5u sinks gave a triode drain spread of 7.6% (one sigma) at V_CTL
* 1.1 V in 30 draws at ss, 105 C, 1.26 V, and these give 4.8%. Keep the
* sinks near 8 um2, because 16u/2u sinks (3.8%) slowed this loop so that the
* ring still drifted 3.9 MHz from 10 to 27 ns at ff_hot, code 27, and
* failed the lsb bench's halves check. The sink copy is 5% narrower than
* the replica copy, which keeps the drain's law over V_CTL where the first
* cut's short sinks put it.
XRDRAIN1   VRES     VRESA    VSS  rppd  w=0.5u  l=47u   $ 4 x 25 kohm, 0.2 V at 2 uA
XRDRAIN2   VRESA    VRESB    VSS  rppd  w=0.5u  l=47u
XRDRAIN3   VRESB    VRESC    VSS  rppd  w=0.5u  l=47u
XRDRAIN4   VRESC    VSS      VSS  rppd  w=0.5u  l=47u

XMREPLICA  IAUX     IAUX     VRES  VSS  sg13_lv_nmos  w=2u  l=0.3u  ng=1   $ half the cascode at half its current
XMSINK     VRES     SINKGATE VSS   VSS  sg13_lv_nmos  w=8u  l=1u    ng=1   $ saturated at 0.2 V, 8 um2 for matching
XMSINKREF  SINKGATE SINKGATE VSS   VSS  sg13_lv_nmos  w=8u  l=1u    ng=1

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
XMREPCOPY  IAUX     CONTROL  VDD  VDD  sg13_lv_pmos  w=4u  l=1u    ng=1   $ half into the replica, 4 um2
XMSINKCOPY SINKGATE CONTROL  VDD  VDD  sg13_lv_pmos  w=3.8u l=1u    ng=1   $ 95% of the replica copy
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
* It lets the top-end pull lower the header gate below the diode without
* the diode carrying milliamperes. Keep it near 2 kohm, because with the
* header's gate and its Miller part it sets the slowest time constant of
* the macro (5 kohm gave 4 ns).
XRSERIES   VBPD  VBP  VSS  rppd  w=2u    l=15u   $ about 2 kohm

XMVBPOFF   VBP   EN   VDD  VDD  sg13_lv_pmos  w=1u  l=0.13u  ng=1   $ header off while disabled

* ------------------------------------------------------------------------------
* Top-end pull
* ------------------------------------------------------------------------------

* The header alone cannot pass the current for 5.1 GHz at ss_cold, so near
* the top of V_CTL a sink on VBP draws current through the series resistor
* and opens the header further. A pair compares V_CTL with a knee, so the
* sink turns on progressively and never as a switch. The knee follows a
* replica of the header gate and the supply, and the pair's tail follows
* ISUM less a resistor's current, so the slow corners, whose trim code is
* high, get the strongest pull and the fast ones the weakest.

* replica of the header gate
XMREPTOP    VREPL  ISUM   REPX   VSS  sg13_lv_nmos  w=20u  l=0.3u   ng=4    $ a quarter of the VBPD stack
XMREP       REPX   ISUM   VSS    VSS  sg13_lv_nmos  w=5u   l=0.3u   ng=1
XMREPD      VREPL  VREPL  VDD    VDD  sg13_lv_pmos  w=5u   l=0.3u   ng=1    $ one VBPD finger, same density

* knee, six sevenths of the way from the replica to VDD
XRKNEETOP   VDD    KNEE   VSS  rhigh  w=0.5u  l=15u                       $ seven segments of 49 kohm
XRKNEE1     KNEE   KNEE1  VSS  rhigh  w=0.5u  l=15u
XRKNEE2     KNEE1  KNEE2  VSS  rhigh  w=0.5u  l=15u
XRKNEE3     KNEE2  KNEE3  VSS  rhigh  w=0.5u  l=15u
XRKNEE4     KNEE3  KNEE4  VSS  rhigh  w=0.5u  l=15u
XRKNEE5     KNEE4  KNEE5  VSS  rhigh  w=0.5u  l=15u
XRKNEE6     KNEE5  VREPL  VSS  rhigh  w=0.5u  l=15u

* tail
* The resistor from VDD supplies part of the ISUM copy, so the pair takes
* only the rest. It holds TAIL near its running level when the copy is the
* smaller. A current source there let TAIL rise to VDD, and its return took
* 100 ns after enable at tt.
XMTAILTOP   TAIL   ISUM   TAILX  VSS  sg13_lv_nmos  w=8u   l=0.3u   ng=2    $ a tenth of the ISUM stack
XMTAIL      TAILX  ISUM   VSS    VSS  sg13_lv_nmos  w=2u   l=0.3u   ng=1
XROFF       VDD    TAIL   VSS  rhigh  w=0.5u  l=40u                       $ 130 kohm

* pair
XRDEGA      SRCA   TAIL   VSS  rhigh  w=0.5u  l=2u                        $ 7 kohm, softens the knee
XRDEGB      SRCB   TAIL   VSS  rhigh  w=0.5u  l=2u
XMPAIRA     OUTA   VCTL   SRCA   VSS  sg13_lv_nmos  w=2u   l=0.5u   ng=1    $ narrow, its source sits low for OUTA
XMPAIRB     VDD    KNEE   SRCB   VSS  sg13_lv_nmos  w=2u   l=0.5u   ng=1

* output mirror, 5.3 then 25
* Where the pull begins to conduct, the copy runs on a fraction of a
* microampere and PCOPY is the slowest node of the macro. The copy ratio
* and the diode are 2.7 times the first pull's and the bleeder 2.3 times
* lower, so PCOPY's current grows while the pull's law stays within about
* 10%. The 0.25 um diode needs more gate voltage than a 0.5 um one, which
* the bleeder's value allows for. The pull device at 0.25 um has a third of
* the gate area. The cascode keeps PCOPY's rise off OUTA through the copy's
* gate-drain capacitance.
* The pull device is kept narrow, because a wide one leaks microamperes at
* ff and 105 C with its gate at VSS, which lowers VBP at the bottom of V_CTL.
* The bleeder holds its gate near VSS there, because the leakage of the copy
* alone left that node settling for microseconds.
XMLOADA     OUTA   OUTA   VDD    VDD  sg13_lv_pmos  w=3u   l=0.3u   ng=1    $ wide, OUTA stays above the tail at 1.1 V
XMLOADC     COPYX  OUTA   VDD    VDD  sg13_lv_pmos  w=16u  l=0.3u   ng=4
XMCOPYCAS   PCOPY  VSS    COPYX  VDD  sg13_lv_pmos  w=16u  l=0.13u  ng=4    $ gate at VSS, always on
XMPULLD     PCOPY  PCOPY  VSS    VSS  sg13_lv_nmos  w=0.71u l=0.25u ng=1
XRBLEED     PCOPY  VSS    VSS  rhigh  w=0.5u  l=55u                       $ 180 kohm
XMPULL      VBP    PCOPY  VSS    VSS  sg13_lv_nmos  w=18u  l=0.25u  ng=9

* standing current
* Below the pull's onset the pair's output carries nanoamperes and lags a
* fast V_CTL ramp by about 60 mV, so PCOPY then catches up in one edge that
* kicks VBP up through the pull's gate-drain capacitance, and the frequency
* dips while V_CTL rises. A sink on the ISUM gate keeps about 0.2 uA in the
* output diode at every V_CTL, and a second sink takes its copy out again
* at COPYX, which sits 0.2 to 0.4 V above VSS. Keep the second sink larger
* than the copy. COPYX then rests where the copy's drain conductance makes
* up the difference, and PCOPY rests near VSS. A sink smaller than the copy
* sent the remainder into the bleeder, and the pull's leakage at ff and
* 105 C with its gate 50 mV up slowed the settling at the bottom of V_CTL
* to 91 ns. Both sinks follow ISUM, so they stop while disabled.
XMSTANDA    OUTA   ISUM   VSS    VSS  sg13_lv_nmos  w=0.15u l=4u   ng=1    $ 0.2 uA at tt and 25 C
XMSTANDP    COPYX  ISUM   VSS    VSS  sg13_lv_nmos  w=0.9u  l=4u   ng=6    $ six units against the copy's 5.3

.ends figring_bias
