* ==============================================================================
* figring.spice
* Top level: four blocks and their wire loads
* ==============================================================================

.subckt figring VDD VSS VCTL IREF D0 D1 D2 D3 D4 D5 EN OUT

* blocks
XDAC    VDD VSS IREF D0 D1 D2 D3 D4 D5 EN ISUM IAUX  figring_dac
XBIAS   VDD VSS VCTL ISUM IAUX VBP EN ENB            figring_bias
XRING   VDD VSS VBP ENB RING                         figring_ring
XDRIVER VDD VSS RING OUT                             figring_driver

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
