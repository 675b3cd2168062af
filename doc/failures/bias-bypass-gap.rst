The bypass comparator leaves a gap in the tuning curve
=====================================================

The first top-end path was a comparator that pulled the header gate to VSS once V_CTL passed five sixths of VDD.
A band run at ss, 105 C, 1.14 V and code 50, read from one slow V_CTL ramp, gave 3.932 GHz at 0.971 V and 5.073 GHz at 0.981 V, a step of 1.14 GHz within 10 mV (115 GHz/V), and a flat top up to 1.1 V.
At tt, -40 C, 1.26 V the same run stepped from 5.10 to 8.06 GHz near 1.06 V (299 GHz/V).
band_high read the flat top at 1.1 V and passed, while no V_CTL gave the top of the band at four of the twelve band points.
The comparator was replaced by the top-end pull of the bias generator, a pair that compares V_CTL with a knee and sinks current from the header gate in proportion, so the curve rises without a step.
The band bench now reads the whole curve from a ramp, and two rows bound its local gain, so a step fails wherever it sits.
