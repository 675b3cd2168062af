* ==============================================================================
* figring_dac.spice
* Six-bit cascoded PMOS current-steering trim DAC
* ==============================================================================

* ------------------------------------------------------------------------------
* Steering slice: cascode, switch pair and select logic of one bit
* ------------------------------------------------------------------------------
.subckt figring_dac_steer VDD VSS VCP SOURCE IOUT BIT EN wc=1u ngc=1 ws=0.3u

* Cascode and switch pair
* Tie the cascode and switch bodies to their own sources, one n-well a slice.
* A body on VDD would raise their threshold, and the headroom at ISUM = 0.6 V
* at ss_cold has no room for that.
XMC        DRAIN    VCP      SOURCE   SOURCE   sg13_lv_pmos w={wc} l=0.5u  ng={ngc}   $ 1u a unit, gm/ID 15 to 22
XMS_OUT    IOUT     SELB     DRAIN    DRAIN    sg13_lv_pmos w={ws} l=0.13u ng=1       $ drop under 40 mV at ss_cold
XMS_DUMP   VSS      SEL      DRAIN    DRAIN    sg13_lv_pmos w={ws} l=0.13u ng=1       $ matches output switch

* Select NAND of bit and enable
XMP_BIT    SELB     BIT      VDD      VDD      sg13_lv_pmos w=0.5u l=0.13u ng=1       $ minimum logic
XMP_EN     SELB     EN       VDD      VDD      sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN_BIT    SELB     BIT      STACK    VSS      sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN_EN     STACK    EN       VSS      VSS      sg13_lv_nmos w=0.5u l=0.13u ng=1

* Dump gate inverter
XMP_INV    SEL      SELB     VDD      VDD      sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN_INV    SEL      SELB     VSS      VSS      sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends figring_dac_steer

* ------------------------------------------------------------------------------
* Trim DAC
* ------------------------------------------------------------------------------
.subckt figring_dac VDD VSS IREF D0 D1 D2 D3 D4 D5 EN IOUT IAUX

* Reference diode through its cascode
* The unit is 4 um2 of gate at gm/ID 7.4 to 9.9 (1.1% current sigma) and
* keeps 88 mV over its saturation voltage at ss_cold with ISUM at 0.6 V.
XUR_01     NR       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1       $ unit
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
XMCR       IREF     VCP      NR       NR       sg13_lv_pmos w=20u  l=0.5u  ng=10      $ 20 cascode units

* Cascode gate bias
XUB_1      BM       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1       $ two units in series, 0.27 to 0.32 uA
XUB_2      NB       IREF     BM       VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XMNB_D     NB       NB       VSS      VSS      sg13_lv_nmos w=0.5u l=2u    ng=1       $ 1:1 sink, gm/ID 14 to 21
XMNB_M     VCP      NB       VSS      VSS      sg13_lv_nmos w=0.5u l=2u    ng=1
XMPB_A     YB       VCP      VDD      VDD      sg13_lv_pmos w=0.5u l=13u   ng=1       $ unit VSD 0.27 V at ss_cold
XMPB_B     VCP      VCP      YB       YB       sg13_lv_pmos w=0.5u l=0.5u  ng=1       $ cascode density, 1u a 0.5 uA

* Floor units
* BIT is tied high, so the floor follows EN alone.
XUF_1      NF       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1       $ 8 units
XUF_2      NF       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUF_3      NF       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUF_4      NF       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUF_5      NF       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUF_6      NF       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUF_7      NF       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUF_8      NF       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XSF        VDD VSS VCP NF IOUT VDD EN           figring_dac_steer  wc=8u    ngc=4   ws=2u


* Code units, MSB first
XU5_01     N5       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1       $ D5, 32 units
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
XS5        VDD VSS VCP N5 IOUT D5 EN            figring_dac_steer  wc=32u   ngc=16  ws=8u

XU4_01     N4       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1       $ D4, 16 units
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
XS4        VDD VSS VCP N4 IOUT D4 EN            figring_dac_steer  wc=16u   ngc=8   ws=4u

XU3_1      N3       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1       $ D3, 8 units
XU3_2      N3       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU3_3      N3       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU3_4      N3       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU3_5      N3       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU3_6      N3       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU3_7      N3       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU3_8      N3       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XS3        VDD VSS VCP N3 IOUT D3 EN            figring_dac_steer  wc=8u    ngc=4   ws=2u

XU2_1      N2       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1       $ D2, 4 units
XU2_2      N2       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU2_3      N2       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XU2_4      N2       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XS2        VDD VSS VCP N2 IOUT D2 EN            figring_dac_steer  wc=4u    ngc=2   ws=1u

XU1_1      N1       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1       $ D1, 2 units
XU1_2      N1       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XS1        VDD VSS VCP N1 IOUT D1 EN            figring_dac_steer  wc=2u    ngc=1   ws=0.5u

XU0_1      N0       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1       $ D0, 1 unit
XS0        VDD VSS VCP N0 IOUT D0 EN            figring_dac_steer  wc=1u    ngc=1   ws=0.3u

* Auxiliary copy
XUA_1      IAUX     IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1       $ 2.0 uA, no headroom for a cascode
XUA_2      IAUX     IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUA_3      IAUX     IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XUA_4      IAUX     IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1
.ends figring_dac

