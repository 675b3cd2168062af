The trimmed bench refuses the flat top of the tuning curve at ss
=================================================================

In the sign-off run on the extracted core, the trimmed bench at ss_cold stopped with "frequency does not rise with V_CTL".
Its sweep gave 5.2075 GHz at both V_CTL 1.0 and 1.1 V, because the bypass comparator has already pulled the header gate to VSS at 1.0 V (five sixths of 1.14 V is 0.95 V), and the frequency cannot rise further.
The interpolation that finds the V_CTL for 3.75, 4.0 and 4.25 GHz demands a rise across the whole sweep, although it only uses the points below 4.25 GHz.
The output power and harmonic rows at ss_cold were therefore not measured in that run.
The fix is to interpolate only over the rising part of the sweep that brackets the band, and to keep refusing a sweep that falls or is flat inside the band. It is not made yet.
