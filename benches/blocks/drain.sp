figring bias generator drain reference block deck
* ==============================================================================
* drain.sp
* Triode drain voltage against V_CTL
* ==============================================================================

.include $ROOT/cells/figring_bias.spice

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------

VSUPPLY   VDD   0      {vdd}
VENABLE   EN    0      {vdd}
VCONTROL  VCTL  0      0.8

* DAC stand-in, code 32 and the floor
ISUMSRC   VDD   ISUM   20u

* The header gate only needs a DC path here, because no ring is fed.
RHEADER   VBP   VDD    1meg

* ------------------------------------------------------------------------------
* Reference and auxiliary units
* ------------------------------------------------------------------------------

* The core's units on the common gate, so that IAUX carries their mismatch.
IREFSINK  IREF  0      10u
XUR_01    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_02    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_03    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_04    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_05    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_06    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_07    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_08    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_09    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_10    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_11    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_12    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_13    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_14    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_15    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_16    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_17    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_18    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_19    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUR_20    IREF  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUA_1     IAUX  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUA_2     IAUX  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUA_3     IAUX  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1
XUA_4     IAUX  IREF   VDD  VDD  sg13_lv_pmos  w=1u  l=4u  ng=1

* ------------------------------------------------------------------------------
* Block and analysis
* ------------------------------------------------------------------------------

XBIAS     VDD   0      VCTL  ISUM  IAUX  VBP  EN  ENB  IREF  figring_bias

.option method=gear reltol=1e-4

.control
set num_threads=1

* one operating point a V_CTL, at 0.5, 0.8 and 1.1 V
compose levels values 0.5 0.8 1.1
set tags = ( low middle high )
let index = 0
foreach tag $tags
  let level = levels[index]
  alter vcontrol dc = $&level
  op
  let drain = v(xbias.drain)
  let vres = v(xbias.vres)
  echo "drain_{$tag}_v = $&drain"
  echo "vres_{$tag}_v = $&vres"
  let index = index + 1
end
.endc

.end
