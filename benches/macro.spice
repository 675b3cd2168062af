* ==============================================================================
* macro.spice
* Pin drives, package and antenna around figring
* ==============================================================================

.include ../cells/figring.spice
.include antenna.spice

* solver
* Keep 1 Tohm from every node to ground (rshunt), 1.3 pA at most. Without it
* an operating point at ss_cold, -40 C, 1.26 V and V_CTL 0.5 V failed gmin
* and source stepping on the netlist with merged units, and the transient
* operating point that ngspice falls back to ran for over 24 minutes.
.option method=gear reltol=1e-4 rshunt=1e12

* settings
.param vctl=0.8 code=32 held=0 ten=10n

* supply through package
VSUPPLY  VDD_BOARD  0          {vdd}
RPKGVDD  VDD_BOARD  VDD_PKG    0.5
LPKGVDD  VDD_PKG    VDD        1n
RPKGVSS  0          VSS_PKG    0.5
LPKGVSS  VSS_PKG    VSS        1n

* tuning voltage, a ramp of ramp_rise over ramp_time from ramp_start
* Keep ramp_start at 1 s unless a run ramps V_CTL. The source is then DC at
* vctl, and its breakpoints lie far beyond any run's stop and window.
.param ramp_start=1 ramp_time=1 ramp_rise=0
VCTLSRC  VCTL_BOARD 0          pwl(0 {vctl} {ramp_start} {vctl} {ramp_start+ramp_time} {vctl+ramp_rise})
RCTL     VCTL_BOARD VCTL       10k
CCTL     VCTL       0          1p

* reference current drawn out of the pin, through its source resistance
* A deck opens the pin with iref=0 and rref=1e12, which models an open pin.
* Keep the resistor, because a pin with only gates on it has no DC path for
* the operating point.
.param iref=10u rref=1meg
IREFSRC  IREF       0          {iref}
RREF     IREF       0          {rref}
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

* enable, held low until ten when held=1
VENSRC   EN_BOARD   0          pwl(0 {vdd*(1-held)} {ten} {vdd*(1-held)} {ten+50p} {vdd})
REN      EN_BOARD   EN         1k

* macro and antenna
XDUT     VDD VSS VCTL IREF D0 D1 D2 D3 D4 D5 EN OUT  figring
XANT     OUT 0  figring_antenna
