DAC supply current above its budget
===================================

The block deck measures 47.4 to 48.7 uA from VDD at ss_cold, tt and ff_hot, at every code and with EN low. This is over the 30 uA line for the DAC at mid code and over the 40 uA standby line of the whole macro. A steering DAC draws all 67 units at every code because unselected bits are dumped to VSS, so the figure is 10 uA of reference, 33.5 uA of units, 1 uA of IAUX and 0.3 uA of cascode bias, plus the bench source's 1 Mohm. A variant with both switches of an unselected bit open and only the selected bits steered by EN was run at tt and ss_cold. It gives 14.4 uA at code 0 and 31.5 uA at code 32 at tt with the same steps and settling, but it leaves unselected units in triode while EN is low, which the interface does not allow. The cell keeps the specified steering and the budget stays open.
