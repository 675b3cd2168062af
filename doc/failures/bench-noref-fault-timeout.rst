The planted detector fault timed out at ss_cold
===============================================

In the clean-clone run at 5786621 the planted fault that leaves the detector's output off the enable gate was not caught.
Its noref run at ss_cold failed gmin stepping and source stepping, fell back to ngspice's transient operating point, and had not finished after the bench's 10 minutes.
At tt and ff_hot the faulted ring swung 708 and 579 mV against the row's 50 mV.
With IREF open and the gate gone, the bias loop has no reference, and at ss_cold the operating point has no clean DC path to find.

Fix: the noref deck keeps 1 Tohm from every node to ground (.option rshunt=1e12), at most 1.2 pA a node.
The CI run's faulted decks with that option, run in the lab, finished within 2 minutes with 987, 806 and 644 mV of swing at ss_cold, tt and ff_hot.
signoff sim of the noref bench on the product then met the row at all three corners, at most 8.4e-6 mV.
No full sign-off run has run with the option, so the fault check itself has not yet passed.
