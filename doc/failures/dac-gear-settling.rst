DAC settling shown wrong by trapezoidal integration
===================================================

With the default trapezoidal rule, the block deck at tt showed I_DAC at code 32 still 2.2% low 20 ns after EN and 1.2% low after 100 ns. The error changed with the time step, and the transient settled 1.2% away from the DC value, while no node voltage moved by more than a few millivolts. The block deck now sets gear integration with reltol 1e-4. The same run then gives 0.02% at 20 ns and 0.01% at 100 ns at tt, ss_cold and ff_hot.
