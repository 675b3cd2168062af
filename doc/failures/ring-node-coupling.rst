Ring nodes coupled through adjacent tracks
==========================================

The first drawn ring joined its three stages with three Metal2 tracks across the gap between the NMOS and PMOS rows, at the minimum pitch of 0.42 um. Magic found 2.05 fF between RING and NODE2 and 2.02 fF between NODE2 and NODE3, about half of each node's wiring, and the middle track carried 5.9 fF against 4.7 fF on the outer two. The ring nodes swing 120 degrees apart, so a coupling between two of them loads each about 1.7 times as much as the same capacitance to VSS. With 270 uA through the header at tt, the extracted ring ran at 3.43 GHz, against 4.17 GHz with the three couplings taken out of the netlist and 4.05 GHz on the schematic.

The tracks now keep 0.52 um apart, and the gate fingers of each stage end in a bar beside their own Activ, with one poly spine between the bars. The couplings fell to 1.07 and 1.06 fF, each node carries 3.8 to 4.1 fF, and the ring runs at 3.69 GHz. A spacing of 0.82 um gained only 0.4% more, because the rest of the coupling lies inside each stage, between its gate and its own drain lines. The extracted ring is still 9% slower than the schematic at tt, which the macro's rows will show once the extracted core replaces the schematic.
