* ==============================================================================
* figring.spice
* Top level: core, DAC, bias and driver
* ==============================================================================

.subckt figring VDD VSS VCTL IREF D0 D1 D2 D3 D4 D5 EN OUT

* blocks
XCORE   VDD VSS VBP ENB RING IREF NR NF N0 N1 N2 N3 N4 N5 IAUX  figring_core
XDAC    VDD VSS IREF D0 D1 D2 D3 D4 D5 EN ISUM NR NF N0 N1 N2 N3 N4 N5  figring_dac
XBIAS   VDD VSS VCTL ISUM IAUX VBP EN ENB IREF  figring_bias
XDRIVER VDD VSS RING OUT ENB  figring_driver

* estimated wire loads between blocks
* Each is a route of 20 to 60 um on Metal2 at about 0.1 fF/um, plus vias.
XWISUM  ISUM  VSS  cparasitic c=4f
XWIAUX  IAUX  VSS  cparasitic c=3f
XWVBP   VBP   VSS  cparasitic c=4f
XWENB   ENB   VSS  cparasitic c=3f
XWRING  RING  VSS  cparasitic c=2f
XWOUT   OUT   VSS  cparasitic c=6f
XWVCTL  VCTL  VSS  cparasitic c=3f
XWEN    EN    VSS  cparasitic c=5f

.ends figring
