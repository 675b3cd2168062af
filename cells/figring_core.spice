* ==============================================================================
* figring_core.spice
* Drawn core: ring and DAC unit array
* ==============================================================================

* ------------------------------------------------------------------------------
* Ring inverter stage
* ------------------------------------------------------------------------------

* The PMOS sits in an n-well tied to RAIL, so it carries no body effect.
.subckt figring_ring_stage RAIL VSS IN OUT

XMP  OUT  IN  RAIL  RAIL  sg13_lv_pmos  w=5.4u  l=0.13u  ng=4   $ 2x trial stage, 5.2 GHz plain at ss_cold
XMN  OUT  IN  VSS   VSS   sg13_lv_nmos  w=3.6u  l=0.13u  ng=4   $ P/N 1.5

.ends figring_ring_stage

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

* The DAC's cascodes, switches and bit logic stay in figring_dac.
.subckt figring_core VDD VSS VBP ENB RING IREF NR NF N0 N1 N2 N3 N4 N5 IAUX

* header
* Wide enough to drop about 20 mV at 430 uA with VBP at VSS (ss_cold), which
* the top of the range needs. Its gate is the bias generator's VBP.
XMHEADER  RAIL  VBP  VDD  VDD  sg13_lv_pmos  w=120u  l=0.3u  ng=24   $ 5 um fingers, 6x the VBP diode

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

* ------------------------------------------------------------------------------
* DAC unit array
* ------------------------------------------------------------------------------

* Every unit is one sg13_lv_pmos of 1 by 4 um on the common gate IREF, placed
* common-centroid in the drawn array with a ring of dummies.

* Reference units
XUR_01     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_02     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_03     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_04     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_05     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_06     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_07     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_08     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_09     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_10     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_11     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_12     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_13     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_14     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_15     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_16     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_17     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_18     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_19     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUR_20     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1

* Floor units
XUF_1      NF       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUF_2      NF       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUF_3      NF       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUF_4      NF       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUF_5      NF       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUF_6      NF       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUF_7      NF       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUF_8      NF       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1

* D5 units
XU5_01     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_02     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_03     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_04     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_05     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_06     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_07     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_08     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_09     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_10     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_11     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_12     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_13     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_14     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_15     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_16     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_17     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_18     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_19     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_20     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_21     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_22     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_23     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_24     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_25     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_26     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_27     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_28     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_29     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_30     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_31     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU5_32     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1

* D4 units
XU4_01     N4       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU4_02     N4       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU4_03     N4       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU4_04     N4       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU4_05     N4       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU4_06     N4       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU4_07     N4       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU4_08     N4       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU4_09     N4       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU4_10     N4       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU4_11     N4       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU4_12     N4       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU4_13     N4       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU4_14     N4       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU4_15     N4       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU4_16     N4       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1

* D3 units
XU3_1      N3       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU3_2      N3       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU3_3      N3       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU3_4      N3       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU3_5      N3       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU3_6      N3       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU3_7      N3       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU3_8      N3       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1

* D2 units
XU2_1      N2       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU2_2      N2       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU2_3      N2       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU2_4      N2       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1

* D1 units
XU1_1      N1       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU1_2      N1       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1

* D0 unit, at the centre
XU0_1      N0       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1

* Auxiliary units
XUA_1      IAUX     IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUA_2      IAUX     IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUA_3      IAUX     IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUA_4      IAUX     IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1

* Dummy ring
* Drain, gate, source and bulk on VDD, so every dummy is off.
XUD_01     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_02     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_03     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_04     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_05     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_06     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_07     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_08     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_09     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_10     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_11     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_12     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_13     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_14     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_15     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_16     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_17     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_18     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_19     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_20     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_21     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_22     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_23     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_24     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_25     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_26     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_27     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_28     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_29     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_30     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_31     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_32     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_33     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_34     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_35     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_36     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_37     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_38     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_39     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_40     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_41     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_42     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_43     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_44     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_45     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_46     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_47     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_48     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_49     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_50     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_51     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUD_52     VDD      VDD      VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
.ends figring_core
