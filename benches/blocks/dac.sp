figring_dac block deck
* ==============================================================================
* dac.sp
* Trim DAC codes, headroom, enable settling
* ==============================================================================

.include $ROOT/cells/figring_core.spice
.include $ROOT/cells/figring_dac.spice

* Use gear integration. The default trapezoidal rule showed a false drift of
* 1 to 2% in I(IOUT) for 100 ns after enable that no node voltage explained.
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
VDDS       VDD      0        {vdd}
IREFS      IREFB    0        dc 10u
RREFS      IREFB    0        1meg
CREFS      IREFB    0        0.2p
VMREF      IREF     IREFB    0

* ------------------------------------------------------------------------------
* Code and enable through 1 kohm
* ------------------------------------------------------------------------------
* The code is one swept bench source split into bits by behavioural sources,
* so that a single DC sweep visits all 64 codes.
VCODE      CODE     0        dc 0
BBIT0      B0       0        v = {vdd} * (floor(v(code) + 0.5)      - 2 * floor((v(code) + 0.5) / 2))
BBIT1      B1       0        v = {vdd} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
BBIT2      B2       0        v = {vdd} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
BBIT3      B3       0        v = {vdd} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
BBIT4      B4       0        v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BBIT5      B5       0        v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
RD0        B0       D0       1k
RD1        B1       D1       1k
RD2        B2       D2       1k
RD3        B3       D3       1k
RD4        B4       D4       1k
RD5        B5       D5       1k

* DC analyses see EN high. The transient starts from the operating point with
* EN low and IREF settled, which stands for IREF present 1 us before EN.
VEN        ENB      0        dc {vdd} pwl(0 0 5n 0 5.05n {vdd})
REN        ENB      EN       1k

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* ISUM stand-in, a wide low-density NMOS diode. RFORCE is lowered to pin ISUM
* at 0.6 V for the headroom check.
VMOUT      IOUT     ISUM     0
XNSUM      ISUM     ISUM     0        0        sg13_lv_nmos w=20u l=1u ng=4
RFORCE     ISUM     FORCE    1e12
VFORCE     FORCE    0        0.6

* IAUX stand-in, the bias generator's cascode bias diode
VMAUX      IAUX     AUXL     0
XNAUX      AUXL     AUXL     0        0        sg13_lv_nmos w=0.5u l=2u ng=1

* ------------------------------------------------------------------------------
* Unit array and DAC
* ------------------------------------------------------------------------------
* The unit sources live in the core, so the core sits beside the DAC with its
* ring held: ENB high and VBP at VDD keep the header off. Supply currents
* therefore include the held ring's leakage through the header.
XCORE      VDD 0 VDD VDD RING IREF NR NF N0 N1 N2 N3 N4 N5 IAUX figring_core
XDUT       VDD 0 IREF D0 D1 D2 D3 D4 D5 EN IOUT NR NF N0 N1 N2 N3 N4 N5 figring_dac

.control
set noaskquit
* Currents in uA except the measures in A, voltages in V, steps in units of
* I(IREF)/20, settling in %

* ------------------------------------------------------------------------------
* Every code with EN high
* ------------------------------------------------------------------------------
save i(vmout) i(vmref) i(vmaux) i(vdds) v(isum)
dc vcode 0 63 1
let idac      = i(vmout)
let unit      = i(vmref) / 20
let units     = idac / unit
let step      = units[1,63] - units[0,62]
let idac_c0   = idac[0]  * 1e6
let idac_c1   = idac[1]  * 1e6
let idac_c2   = idac[2]  * 1e6
let idac_c31  = idac[31] * 1e6
let idac_c32  = idac[32] * 1e6
let idac_c33  = idac[33] * 1e6
let idac_c62  = idac[62] * 1e6
let idac_c63  = idac[63] * 1e6
let unit_ua   = unit[32] * 1e6
let step_max  = vecmax(step)
let step_min  = vecmin(step)
let step_c1   = step[0]
let step_c32  = step[31]
let units_c31 = units[31] - units[0]
let iaux_ua   = i(vmaux)[32] * 1e6
let idd_c0    = -i(vdds)[0]  * 1e6
let idd_c32   = -i(vdds)[32] * 1e6
let idd_c63   = -i(vdds)[63] * 1e6
let isum_c63  = v(isum)[63]
print idac_c0 idac_c1 idac_c2 idac_c31 idac_c32 idac_c33 idac_c62 idac_c63
print unit_ua step_max step_min step_c1 step_c32 units_c31 iaux_ua
print idd_c0 idd_c32 idd_c63 isum_c63

* ------------------------------------------------------------------------------
* Headroom at code 63 with ISUM pinned
* ------------------------------------------------------------------------------
* Margins are VSD minus the model's saturation voltage, taken on one unit of
* D5, D0, floor and reference in the core and on three cascodes in the DAC.
alter rforce 1e-3
alter vcode  dc = 63
alter vforce dc = 0.3
op
let idac_c63_v03 = i(vmout) * 1e6
print idac_c63_v03
alter vforce dc = 0.6
op
let idac_c63_v06 = i(vmout) * 1e6
let margin_u5  = @n.xcore.xu5_01.nsg13_lv_pmos[vds] - @n.xcore.xu5_01.nsg13_lv_pmos[vdss]
let margin_u0  = @n.xcore.xu0_1.nsg13_lv_pmos[vds]  - @n.xcore.xu0_1.nsg13_lv_pmos[vdss]
let margin_uf  = @n.xcore.xuf_1.nsg13_lv_pmos[vds]  - @n.xcore.xuf_1.nsg13_lv_pmos[vdss]
let margin_ur  = @n.xcore.xur_01.nsg13_lv_pmos[vds] - @n.xcore.xur_01.nsg13_lv_pmos[vdss]
let margin_c5  = @n.xdut.xs5.xmc.nsg13_lv_pmos[vds] - @n.xdut.xs5.xmc.nsg13_lv_pmos[vdss]
let margin_c0  = @n.xdut.xs0.xmc.nsg13_lv_pmos[vds] - @n.xdut.xs0.xmc.nsg13_lv_pmos[vdss]
let margin_cf  = @n.xdut.xsf.xmc.nsg13_lv_pmos[vds] - @n.xdut.xsf.xmc.nsg13_lv_pmos[vdss]
let vsd_unit   = @n.xcore.xu5_01.nsg13_lv_pmos[vds]
let vdsat_unit = @n.xcore.xu5_01.nsg13_lv_pmos[vdss]
let vsd_casc5  = @n.xdut.xs5.xmc.nsg13_lv_pmos[vds]
let vsd_sw5    = @n.xdut.xs5.xms_out.nsg13_lv_pmos[vds]
let margin_unit    = margin_u5
let margin_unit    = margin_unit + (margin_u0 - margin_unit) * (margin_u0 < margin_unit)
let margin_unit    = margin_unit + (margin_uf - margin_unit) * (margin_uf < margin_unit)
let margin_unit    = margin_unit + (margin_ur - margin_unit) * (margin_ur < margin_unit)
let margin_cascode = margin_c5
let margin_cascode = margin_cascode + (margin_c0 - margin_cascode) * (margin_c0 < margin_cascode)
let margin_cascode = margin_cascode + (margin_cf - margin_cascode) * (margin_cf < margin_cascode)
print idac_c63_v06 margin_unit margin_cascode
print margin_u5 margin_u0 margin_uf margin_ur margin_c5 margin_c0 margin_cf
print vsd_unit vdsat_unit vsd_casc5 vsd_sw5

* ------------------------------------------------------------------------------
* Standby with EN low
* ------------------------------------------------------------------------------
alter rforce 1e12
alter ven    dc = 0
alter vcode  dc = 32
op
let idd_standby_c32  = -i(vdds) * 1e6
let iout_standby_c32 = i(vmout) * 1e6
print idd_standby_c32 iout_standby_c32
alter vcode  dc = 63
op
let idd_standby_c63 = -i(vdds) * 1e6
print idd_standby_c63

* ------------------------------------------------------------------------------
* Enable at 5 ns, code 32
* ------------------------------------------------------------------------------
alter vcode  dc = 32
save i(vmout) v(en)
tran 0.1n 106n
meas tran en_before find v(en)     at=4n
meas tran idac_t20  find i(vmout)  at=25n
meas tran idac_t50  find i(vmout)  at=55n
meas tran idac_t100 find i(vmout)  at=105n
let final      = dc1.idac[32]
let settle_20  = 100 * (idac_t20  - final) / final
let settle_50  = 100 * (idac_t50  - final) / final
let settle_100 = 100 * (idac_t100 - final) / final
print settle_20 settle_50 settle_100
.endc
.end
