* ==============================================================================
* model_blocks.spice
* Core, DAC, bias and driver with ISUM opened
* ==============================================================================

* The blocks are wired as in cells/figring.spice, with two changes. The DAC's
* output leaves on its own pin IDAC, so that a bench sets the current into
* ISUM itself, and EN reaches the blocks directly, without the detector.

.subckt figring_model_blocks VDD VSS VCTL IREF D0 D1 D2 D3 D4 D5 EN ISUM IDAC VBP RING OUT

* blocks
XCORE   VDD VSS VBP ENB RING IREF NR NF N0 N1 N2 N3 N4 N5 IAUX  figring_core
XDAC    VDD VSS IREF D0 D1 D2 D3 D4 D5 EN IDAC NR NF N0 N1 N2 N3 N4 N5  figring_dac
XBIAS   VDD VSS VCTL ISUM IAUX VBP EN ENB IREF  figring_bias
XDRIVER VDD VSS RING OUT ENB  figring_driver

* estimated wire loads, as in the top level
XWISUM  ISUM  VSS  cparasitic c=4f
XWIAUX  IAUX  VSS  cparasitic c=3f
XWVBP   VBP   VSS  cparasitic c=4f
XWENB   ENB   VSS  cparasitic c=3f
XWRING  RING  VSS  cparasitic c=2f
XWOUT   OUT   VSS  cparasitic c=6f
XWVCTL  VCTL  VSS  cparasitic c=3f
XWEN    EN    VSS  cparasitic c=5f

.ends figring_model_blocks
