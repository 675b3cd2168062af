The pushing bench's operating point failed on the all-schematic macro
=====================================================================

A lab sign-off run of every bench on the all-schematic macro (signoff sim with --schematic, at commit b3a04aa) ran the pushing bench at ss_cold.
The trim at 25 C and 1.2 V gave code 49, and the run of that code at -40 C, 1.26 V and V_CTL 0.8 V failed its transient operating point.
Every node but the board's sources went to NaN, and ngspice stopped with "timestep too small", so supply_pushing was not measured at ss_cold on the schematic.
The same bench on the extracted core at ss_cold ran in the clean-clone CI run at 2563ce6, the first after the rshunt option went into benches/macro.spice (doc/failures/bench-merged-op.rst).

The schematic core merges 88 parallel devices where the extracted one merges 117, so the matrix differs, and the held ring's metastable operating point is again reached or missed by small changes of it.
No fix was made.
The next all-schematic run, on the cells of commit cc84a63 with the pull mirror of doc/failures/bias-pull-onset-settling.rst, ran the same case (code 49 at ss, -40 C, 1.26 V) through its operating point and gave 3.22 GHz/V at ss_cold.
The failure did not come back in that run, and the case is no longer listed.
A later change of the matrix may bring it back.
