Ring nodes coupled through adjacent tracks
==========================================

The first drawn ring joined its three stages with three Metal2 tracks across the gap between the NMOS and PMOS rows, at the minimum pitch of 0.42 um. Magic found 2.05 fF between RING and NODE2 and 2.02 fF between NODE2 and NODE3, about half of each node's wiring, and the middle track carried 5.9 fF against 4.7 fF on the outer two. With 270 uA through the header at tt, the extracted ring ran at 3.43 GHz, against 4.17 GHz with the three couplings taken out of the netlist and 4.05 GHz on the schematic.

Spacing the tracks 0.52 um apart only halved the couplings, to 1.07, 0.51 and 1.06 fF, and the ring ran at 3.69, 3.45 and 4.08 GHz at tt, ss_cold and ff_hot, 7.5 to 10% slower than the schematic. In a three-stage ring every pair of nodes is the input and the output of one stage, so every coupling between them is a Miller capacitance. On that netlist, taking out the 2.6 fF of couplings gained 12.9% at ss_cold, and taking out the 6.6 fF to VSS, RAIL and VDD gained 9%. Magic's Metal2 sidewall falls only as the inverse of the spacing, out to 8 um (84 aF/um at 0.52 um and 52 aF/um at 0.82 um), so no spacing rescues three tracks that run side by side over the whole row.

The ring now has no node tracks. Each stage's fingers run unbroken from the NMOS to the PMOS across a 0.66 um gap. Each node's Metal1 join runs in that gap from its stage's two drain straps to the next stage's gate contact, beside the source that the two stages share. Only the wrap node NODE3 takes Metal2: 3 um over the PMOS sources, to the first stage's contact above its PMOS. The hold NMOS sit under the outer drains. The couplings fell to 0.25, 0.22 and 0.23 fF, the nodes carry 2.2 (RING), 2.1 (NODE2) and 2.8 fF (NODE3), and the ring runs at 4.07, 3.81 and 4.49 GHz, against 4.05, 3.84 and 4.41 GHz on the schematic.

The schematic is not an upper bound. The kit's sg13_lv models take 9 nm less gate overlap when an extracted netlist sets pre_layout=0. With all wiring taken out, the extracted ring ran 13% faster than the schematic (4.58 against 4.05 GHz at tt). A layout that only matches the schematic has still spent that allowance.
