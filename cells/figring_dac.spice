* ==============================================================================
* figring_dac.spice
* Trim DAC cascodes, steering and bias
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
.subckt figring_dac VDD VSS IREF D0 D1 D2 D3 D4 D5 EN IOUT NR NF N0 N1 N2 N3 N4 N5

* Reference diode through its cascode
* The unit is 4 um2 of gate at gm/ID 7.4 to 9.9 (1.1% current sigma) and
* keeps 88 mV over its saturation voltage at ss_cold with ISUM at 0.6 V.
XMCR       IREF     VCP      NR       NR       sg13_lv_pmos w=20u  l=0.5u  ng=10      $ 20 cascode units

* Cascode gate bias
XUB_1      BM       IREF     VDD      VDD      sg13_lv_pmos w=1u   l=4u    ng=1       $ two units in series, 0.27 to 0.32 uA
XUB_2      NB       IREF     BM       VDD      sg13_lv_pmos w=1u   l=4u    ng=1
XMNB_D     NB       NB       VSS      VSS      sg13_lv_nmos w=0.5u l=2u    ng=1       $ 1:1 sink, gm/ID 14 to 21
XMNB_M     VCP      NB       VSS      VSS      sg13_lv_nmos w=0.5u l=2u    ng=1
XMPB_A     YB       VCP      VDD      VDD      sg13_lv_pmos w=0.5u l=13u   ng=1       $ unit VSD 0.27 V at ss_cold
XMPB_B     VCP      VCP      YB       YB       sg13_lv_pmos w=0.5u l=0.5u  ng=1       $ cascode density, 1u a 0.5 uA

* Steering slices
* The unit sources sit in the drawn core; each group's drain arrives here.
* The floor's BIT is tied high, so the floor follows EN alone.
XSF        VDD VSS VCP NF IOUT VDD EN           figring_dac_steer  wc=8u    ngc=4   ws=2u    $ floor, 8 units
XS5        VDD VSS VCP N5 IOUT D5 EN            figring_dac_steer  wc=32u   ngc=16  ws=8u
XS4        VDD VSS VCP N4 IOUT D4 EN            figring_dac_steer  wc=16u   ngc=8   ws=4u
XS3        VDD VSS VCP N3 IOUT D3 EN            figring_dac_steer  wc=8u    ngc=4   ws=2u
XS2        VDD VSS VCP N2 IOUT D2 EN            figring_dac_steer  wc=4u    ngc=2   ws=1u
XS1        VDD VSS VCP N1 IOUT D1 EN            figring_dac_steer  wc=2u    ngc=1   ws=0.5u
XS0        VDD VSS VCP N0 IOUT D0 EN            figring_dac_steer  wc=1u    ngc=1   ws=0.3u

.ends figring_dac

