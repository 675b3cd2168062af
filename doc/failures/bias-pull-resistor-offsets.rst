The top-end pull stays off at ss with bcs passives
==================================================

The band bench at the four band points of ss_bcs and ff_wcs (doc/crossings.rst section 6) missed band_high at ss_bcs, 105 C, 1.14 V.
The trimmed code 50 reached 4.184 GHz at V_CTL 1.1 V against at least 4.25 GHz, and its ramp rose smoothly at 0.6 to 1.1 GHz/V to the top of the range.
The same point with typical passives reached 4.975 GHz in the clean-clone run at 2563ce6.

A DC lab deck of the bias generator and the core schematic (ideal DAC current of 29 uA, V_CTL swept from 0.8 to 1.1 V, ss at 105 C and 1.14 V) shows the cause.
With typical passives the pull's copy node PCOPY reached 0.353 V at 1.1 V, and the header gate VBP fell from 0.627 to 0.366 V.
With bcs passives PCOPY reached 0.145 V, and VBP fell only to 0.610 V.
Two currents of the pull are set by rhigh resistors against transistor currents: XROFF, from VDD into the pair's tail, and the bleeder XRBLEED on PCOPY.
rhigh's sheet resistance is 25% lower at bcs, so both offsets grow by a third and the knee moves up by about 0.1 V.

Fix: not built yet. Both offsets need currents that track the bias rather than an absolute resistance, for instance copies of the reference current. An earlier current source in place of XROFF let TAIL rise to VDD while the copy was small and slowed the enable (noted in cells/figring_bias.spice), so the change needs a clamp on TAIL. The miss stays listed as crossing-band-points.
