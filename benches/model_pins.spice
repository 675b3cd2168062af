* ==============================================================================
* model_pins.spice
* Pin drives around the model's opened blocks
* ==============================================================================

* The supply, package, reference and code pins are those of macro.spice. V_CTL
* is driven without its board filter, because the block runs are DC or hold
* it fixed. The current j enters ISUM from an ideal source, which is also the
* noise analysis's input. Each deck connects the DAC's output pin IDAC itself,
* to a held voltage where it reads the DAC's current, or to ISUM.

.include model_blocks.spice
.include antenna.spice

* solver, as macro.spice
.option method=gear reltol=1e-4 rshunt=1e12

* settings
.param vctl=0 code=0 j=0

* supply through package
VSUPPLY  VDD_BOARD  0          {vdd}
RPKGVDD  VDD_BOARD  VDD_PKG    0.5
LPKGVDD  VDD_PKG    VDD        1n
RPKGVSS  0          VSS_PKG    0.5
LPKGVSS  VSS_PKG    VSS        1n

* tuning voltage
VCTLSRC  VCTL       0          {vctl}

* reference current drawn out of the pin
IREFSRC  IREF       0          10u
RREF     IREF       0          1meg
CREF     IREF       0          0.2p

* trim code, logic high at the supply
VD0      D0_BOARD   0          {vdd*(floor(code/1)  - 2*floor(code/2))}
VD1      D1_BOARD   0          {vdd*(floor(code/2)  - 2*floor(code/4))}
VD2      D2_BOARD   0          {vdd*(floor(code/4)  - 2*floor(code/8))}
VD3      D3_BOARD   0          {vdd*(floor(code/8)  - 2*floor(code/16))}
VD4      D4_BOARD   0          {vdd*(floor(code/16) - 2*floor(code/32))}
VD5      D5_BOARD   0          {vdd*(floor(code/32) - 2*floor(code/64))}
RD0      D0_BOARD   D0         1k
RD1      D1_BOARD   D1         1k
RD2      D2_BOARD   D2         1k
RD3      D3_BOARD   D3         1k
RD4      D4_BOARD   D4         1k
RD5      D5_BOARD   D5         1k

* enable, high throughout
VENSRC   EN_BOARD   0          {vdd}
REN      EN_BOARD   EN         1k

* current into ISUM
* Draw it from the board, ahead of the package. Near the top of V_CTL the gate
* run feeds milliamperes, whose drop across the package would slow the ring.
IJ       VDD_BOARD  ISUM       dc {j} ac 1

* blocks and antenna
XBLOCKS  VDD VSS VCTL IREF D0 D1 D2 D3 D4 D5 EN ISUM IDAC VBP RING OUT  figring_model_blocks
XANT     OUT 0  figring_antenna
