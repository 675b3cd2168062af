* ==============================================================================
* figring_driver.spice
* Three-inverter output driver with series coupling
* ==============================================================================

.subckt figring_driver VDD VSS IN OUT

* ------------------------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------------------------

* First inverter
* Fixed size, because the ring carries dummies of this size on its other nodes.
XMN1 stage1 IN     VSS VSS sg13_lv_nmos w=0.3u   l=0.13u  ng=1   $ matches ring dummy
XMP1 stage1 IN     VDD VDD sg13_lv_pmos w=0.6u   l=0.13u  ng=1   $ matches ring dummy

* Second inverter
XMN2 stage2 stage1 VSS VSS sg13_lv_nmos w=0.6u   l=0.13u  ng=1   $ fanout 2, grid at ss_hot 4 GHz
XMP2 stage2 stage1 VDD VDD sg13_lv_pmos w=1.2u   l=0.13u  ng=1   $ P/N 2, duty near 50 %

* Output inverter
* Runs near saturation into the coupling node at about VDD/2, so the load
* current follows its drain current. Sized for -19 dBm at tt with the
* resistor below.
XMN3 stage3 stage2 VSS VSS sg13_lv_nmos w=2.6u   l=0.13u  ng=2   $ 0.35 mA/um at tt, 0.56 mA peak
XMP3 stage3 stage2 VDD VDD sg13_lv_pmos w=6.2u   l=0.13u  ng=2   $ 2.4x NMOS, settled DC near VDD/2

* ------------------------------------------------------------------------------
* Series resistor and coupling capacitor
* ------------------------------------------------------------------------------

* The resistor clips the output current at the fast corners, where the
* output inverter leaves saturation, and costs less at the slow ones.
XR1  stage3 plate  VSS     rppd         w=3u     l=3u            $ about 280 ohm, 0.19 mA/um peak
XC1  plate  OUT            cap_cmim     w=38.5u  l=38.5u         $ 2.23 pF tt, 2.01 pF bcs

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------

* NMOS in inversion, gate to VDD. L of 1u keeps the channel resistance near
* 1 ohm at 4 GHz while the area stays near 700 um2.
XMD1 VSS    VDD    VSS VSS sg13_lv_nmos w=175u   l=1u     ng=35  $ about 2.5 pF each, from area
XMD2 VSS    VDD    VSS VSS sg13_lv_nmos w=175u   l=1u     ng=35
XMD3 VSS    VDD    VSS VSS sg13_lv_nmos w=175u   l=1u     ng=35
XMD4 VSS    VDD    VSS VSS sg13_lv_nmos w=175u   l=1u     ng=35

.ends figring_driver
