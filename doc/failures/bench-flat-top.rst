The trimmed bench refuses the flat top of the tuning curve at ss
=================================================================

In the sign-off run on the extracted core, the trimmed bench at ss_cold stopped with "frequency does not rise with V_CTL".
Its sweep gave 5.2075 GHz at both V_CTL 1.0 and 1.1 V, because the bypass comparator has already pulled the header gate to VSS at 1.0 V (five sixths of 1.14 V is 0.95 V), and the frequency cannot rise further.
The interpolation that finds the V_CTL for 3.75, 4.0 and 4.25 GHz demands a rise across the whole sweep, although it only uses the points below 4.25 GHz.
The output power and harmonic rows at ss_cold were therefore not measured in that run.
The bench now interpolates each band frequency only over the sweep points up to the first one at or above it, and still refuses a sweep that is flat or falls below that point.
The tests of the trimmed bench cover a flat and a falling top above the band, and a flat and a falling part below it.
