Cascode bias left the triode drain too low
===========================================

With IAUX into a single NMOS diode (W 0.3u, L 2u) as the cascode gate, the DC run of the bias generator at tt gave a triode drain of 0.05 to 0.10 V over V_CTL 0.5 to 1.1 V.
The diode sat in weak inversion at 1 uA, so its gate voltage was only 0.43 V and the wide cascode took almost all of it.
At 0.05 V the control current rose only 1.6 times from V_CTL 0.8 to 1.1 V.
The auxiliary branch is now a diode matched to the cascode density on top of a triode NMOS (W 0.15u, L 4u) that sets a 0.23 V offset, which held the drain at 0.21 to 0.31 V over V_CTL at tt and 0.19 to 0.31 V at ss_cold in the same DC run.
