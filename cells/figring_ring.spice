* ==============================================================================
* figring_ring.spice
* Current-fed three-stage ring with header and hold
* ==============================================================================

* ------------------------------------------------------------------------------
* Inverter stage
* ------------------------------------------------------------------------------

* The PMOS sits in an n-well tied to RAIL, so it carries no body effect.
.subckt figring_ring_stage RAIL VSS IN OUT

XMP  OUT  IN  RAIL  RAIL  sg13_lv_pmos  w=5.4u  l=0.13u  ng=4   $ 2x trial stage, 5.2 GHz plain at ss_cold
XMN  OUT  IN  VSS   VSS   sg13_lv_nmos  w=3.6u  l=0.13u  ng=4   $ P/N 1.5

.ends figring_ring_stage

* ------------------------------------------------------------------------------
* Ring core
* ------------------------------------------------------------------------------

.subckt figring_ring VDD VSS VBP ENB RING

* header
* Wide enough to drop about 20 mV at 430 uA with VBP at VSS (ss_cold), which
* the top of the range needs. Its gate is the bias generator's VBP.
XMHEADER  RAIL  VBP  VDD  VDD  sg13_lv_pmos  w=120u  l=0.3u  ng=24   $ 5 um fingers, 24x the VBP diode

* rail capacitor
* NMOS in inversion under the rail, so the header carries the mean current.
XMRAILCAP   VSS  RAIL  VSS  VSS  sg13_lv_nmos  w=10u  l=2.5u  ng=4   $ about 0.4 pF, rail settles in 2 ns



* ring
XSTAGE1  RAIL  VSS  NODE3  RING   figring_ring_stage
XSTAGE2  RAIL  VSS  RING   NODE2  figring_ring_stage
XSTAGE3  RAIL  VSS  NODE2  NODE3  figring_ring_stage

* hold while disabled
* RING and NODE3 are pulled low while the header is off, which releases into a
* defined first edge. The rail then has no supply, so the hold has no DC path.
XMHOLD1  RING   ENB  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1   $ minimum, leakage only
XMHOLD3  NODE3  ENB  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1   $ minimum, leakage only

* estimated wire loads
* Each node is a few um of Metal1 and Metal2 in a compact ring. They go once
* the core is drawn and extracted.
XWRING   RING   VSS  cparasitic  c=1f
XWNODE2  NODE2  VSS  cparasitic  c=1f
XWNODE3  NODE3  VSS  cparasitic  c=1f
XWRAIL   RAIL   VSS  cparasitic  c=3f
XWVBP    VBP    VSS  cparasitic  c=2f

.ends figring_ring
