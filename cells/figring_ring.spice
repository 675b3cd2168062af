* ==============================================================================
* figring_ring.spice
* Three-stage current-starved ring with hold
* ==============================================================================

* ------------------------------------------------------------------------------
* Inverter stage
* ------------------------------------------------------------------------------

.subckt figring_ring_stage RAILP RAILN BODYP BODYN IN OUT

XMP  OUT  IN  RAILP  BODYP  sg13_lv_pmos  w=2.7u  l=0.13u  ng=2   $ P/N 1.5, as fast as 2.0 for less current
XMN  OUT  IN  RAILN  BODYN  sg13_lv_nmos  w=1.8u  l=0.13u  ng=2   $ 1.5x of 1.2u, 4% more unstarved speed

.ends figring_ring_stage

* ------------------------------------------------------------------------------
* Ring core
* ------------------------------------------------------------------------------

.subckt figring_ring VDD VSS VBP VBN EN ENB RING

* starving pair
* One pair starves all three stages. Separate pairs per stage left a wide
* dead band at low current (ff, 105 C), where the ring stopped or ran on
* charge sharing near 3.5 GHz whatever the current.
XMSTARVEP  RAILP  VBP  VDD  VDD  sg13_lv_pmos  w=30u  l=0.13u  ng=8   $ 16x bias diode, 2x width gave 4% speed
XMSTARVEN  RAILN  VBN  VSS  VSS  sg13_lv_nmos  w=20u  l=0.13u  ng=8   $ 16x bias diode, 2x width gave 4% speed

* ring
XSTAGE1  RAILP  RAILN  VDD  VSS  NODE3  RING   figring_ring_stage
XSTAGE2  RAILP  RAILN  VDD  VSS  RING   NODE2  figring_ring_stage
XSTAGE3  RAILP  RAILN  VDD  VSS  NODE2  NODE3  figring_ring_stage

* driver input replicas
XMDUMMYP2  DUMMY2  NODE2  VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1   $ equals driver input
XMDUMMYN2  DUMMY2  NODE2  VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   $ equals driver input
XMDUMMYP3  DUMMY3  NODE3  VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1   $ equals driver input
XMDUMMYN3  DUMMY3  NODE3  VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   $ equals driver input

* hold while disabled
* RING and NODE3 are pulled low, which releases into a defined first edge on
* RING and never into the balance point. NODE2 keeps a minimum PMOS that is
* always off, so the three node loads stay nearly equal. A pull-up on NODE2
* made a DC path through the shared RAILP into the RING pull-down.
XMHOLD1  RING   ENB  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1   $ minimum, leakage only
XMHOLD2  NODE2  VDD  VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1   $ load match only, always off
XMHOLD3  NODE3  ENB  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1   $ minimum, leakage only

* supply decoupling
* L 2u keeps the channel RC of each capacitor near 15 ps (hand estimate).
XMDECAP1  VSS  VDD  VSS  VSS  sg13_lv_nmos  w=10u  l=2u  ng=4   $ 0.4 mV ring supply ripple at 4 GHz, tt
XMDECAP2  VSS  VDD  VSS  VSS  sg13_lv_nmos  w=10u  l=2u  ng=4
XMDECAP3  VSS  VDD  VSS  VSS  sg13_lv_nmos  w=10u  l=2u  ng=4
XMDECAP4  VSS  VDD  VSS  VSS  sg13_lv_nmos  w=10u  l=2u  ng=4
XMDECAP5  VSS  VDD  VSS  VSS  sg13_lv_nmos  w=10u  l=2u  ng=4
XMDECAP6  VSS  VDD  VSS  VSS  sg13_lv_nmos  w=10u  l=2u  ng=4
XMDECAP7  VSS  VDD  VSS  VSS  sg13_lv_nmos  w=10u  l=2u  ng=4
XMDECAP8  VSS  VDD  VSS  VSS  sg13_lv_nmos  w=10u  l=2u  ng=4

.ends figring_ring
