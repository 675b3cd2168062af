* ==============================================================================
* figring.spice
* Top level: detector, core, DAC, bias and driver
* ==============================================================================

.subckt figring VDD VSS VCTL IREF D0 D1 D2 D3 D4 D5 EN OUT

* enable gate
* The blocks see EN only while the reference current flows, because the bias
* loop can start without it and run the ring untrimmed.
XDETECT VDD VSS IREF EN ENI  figring_detect

* blocks
XCORE   VDD VSS VBP ENB RING IREF NR NF N0 N1 N2 N3 N4 N5 IAUX  figring_core
XDAC    VDD VSS IREF D0 D1 D2 D3 D4 D5 ENI ISUM NR NF N0 N1 N2 N3 N4 N5  figring_dac
XBIAS   VDD VSS VCTL ISUM IAUX VBP ENI ENB IREF  figring_bias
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
XWENI   ENI   VSS  cparasitic c=5f

.ends figring
