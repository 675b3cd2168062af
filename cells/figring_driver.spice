* ==============================================================================
* figring_driver.spice
* AC-coupled three-inverter output driver
* ==============================================================================

.subckt figring_driver VDD VSS IN OUT ENB

* ------------------------------------------------------------------------------
* AC-coupled input
* ------------------------------------------------------------------------------

* The resistor holds gate1 at the first inverter's own threshold, so the
* ring's swing (VSS to the ring rail, centred below VDD/2) is switched at
* 50% duty. The top plate faces IN, so that the bottom plate's parasitic
* loads the divider and not the ring. IN sees about 4.5 fF at tt.
XCIN   IN     gate1         cap_cmim     w=3.5u   l=3.5u          $ 19 fF
XRBIAS stage1 gate1  VSS    rhigh        w=0.5u   l=22u           $ about 70 kohm, 2 ns with XCIN
XPIN   gate1  VSS           cparasitic   c=0.6f                   $ bottom plate, estimate

* ------------------------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------------------------

* standby hold
* While EN is low, gate1 is pulled to VSS, because the coupling capacitor
* cuts it off from the held ring and the chain would idle near mid-rail at
* 20 to 350 uA. The header also cuts the first inverter from VDD and stage1
* is pulled to VSS, so that both ends of the bias resistor sit at VSS. With
* stage1 left at VDD the resistor sat across the supply, and the driver drew
* 11 to 31 uA in standby. It now draws 0.1 to 5.7 uA, the decoupling's leakage.
XMHOLD       gate1   ENB     VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1    $ minimum, 0.2 fF on gate1
XMHOLDSTAGE  stage1  ENB     VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1    $ minimum, outweighs the header's leakage

* first inverter
* The header's drop slows the rising edge of stage1 at ss and moves the duty
* cycle up. Keep the header near sixteen times XMP1, because eight times
* moved the duty cycle 2.6 points at ss, -40 C, 4.25 GHz, and sixteen 1.3.
XMHEADER     source1 ENB     VDD      VDD  sg13_lv_pmos  w=28.8u  l=0.13u  ng=16   $ 16x XMP1, threshold moves under 2 mV
XMN1         stage1  gate1   VSS      VSS  sg13_lv_nmos  w=1.2u   l=0.13u  ng=2    $ P/N 1.5, threshold at VDD/2 within 1%
XMP1         stage1  gate1   source1  VDD  sg13_lv_pmos  w=1.8u   l=0.13u  ng=2    $ largest for 5 fF at IN

* second inverter
XMN2         stage2  stage1  VSS      VSS  sg13_lv_nmos  w=2.2u   l=0.13u  ng=4    $ P/N as stage 1, so thresholds match
XMP2         stage2  stage1  VDD      VDD  sg13_lv_pmos  w=3.3u   l=0.13u  ng=4    $ full swing at ss, 105 C, 4.25 GHz

* output inverter
XMN3         stage3  stage2  VSS      VSS  sg13_lv_nmos  w=2.6u   l=0.13u  ng=2
XMP3         stage3  stage2  VDD      VDD  sg13_lv_pmos  w=6.2u   l=0.13u  ng=2    $ 2.4x NMOS, plate settles near VDD/2

* ------------------------------------------------------------------------------
* Series resistor and coupling capacitor
* ------------------------------------------------------------------------------

* The resistor takes most of the drop at the fast corners, where the output
* inverter runs in triode, and so clips their power. A larger output
* inverter would narrow the spread further but slows the chain at ss.
XR1    stage3 plate  VSS    rppd         w=3u     l=6u            $ about 540 ohm
XC1    plate  OUT           cap_cmim     w=38.5u  l=38.5u         $ 2.23 pF tt, 2.01 pF bcs
XPOUT  OUT    VSS           cparasitic   c=16f                    $ bottom plate, estimate

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------

* NMOS in inversion, gate to VDD. L of 1u keeps the channel resistance near
* 1 ohm at 4 GHz while the area stays near 700 um2. One instance of 140
* fingers simulates faster than four of 35 and is the same device.
XMD1   VSS    VDD    VSS VSS sg13_lv_nmos w=700u   l=1u     ng=140  $ about 10 pF, from area

* package resonance damper
* The 2 nH of package with the 10 pF above rings near 1.6 GHz with a Q near
* 14, and each start of the ring left that ringing on the frequency for 10 ns.
* A second capacitor behind about the resonance's own impedance damps it.
XRDAMP VDD    DAMP   VSS    rppd         w=20u    l=1.1u          $ about 14 ohm
XMD2   VSS    DAMP   VSS VSS sg13_lv_nmos w=700u   l=1u     ng=140  $ about 10 pF

.ends figring_driver
