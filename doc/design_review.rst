.. ==============================================================================
.. design_review.rst
.. Plan review findings and what covers them
.. ==============================================================================

figring design review
=====================

1. Findings
-----------

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand. Each finding below keeps its failing case, severity, fix and the test or run
that now covers it. A case whose cover does not exist yet says so and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The ring period is near a/I_B + 1/f_u, so one current unit moves the frequency most
       where I_B is smallest; a 2 GHz range with a unit of IREF/32 gives 67 to 90 MHz a code
       at code 0 of ss_cold.
     - high
     - Unit current chosen after the first cut measured a, f_u and the spread; step budget
       50 MHz at code 0 of the slowest corner.
     - Bench lsb at every corner and in ten mismatch samples, with the step of every code
       printed in its log (rows lsb_step, lsb_monotonic and their mismatch rows).
   * - R2
     - A trim search that picks only among measured codes returns code 32 (4.12 GHz) where
       code 29 (4.015 GHz) lies between coarse codes.
     - high
     - Two passes in ``figring.trim``: interpolate from coarse codes, measure that code and
       both neighbours, pick among all. Malformed values, codes outside 0 to 63, repeated
       codes, falling frequencies and a target outside the span are refused.
     - ``tests/test_trim.py`` (the case above returns 29, garbled input, ties in both
       orders). Row trim_centre on the schematic through bench trimmed. The same row on the
       extracted core waits for the core layout.
   * - R3
     - A ring started at its balance point needs 8 to 35 ns to reach full swing, so a short
       window measures a ring that has not started.
     - high
     - Every run starts from an operating point with the ring node held low, or with EN
       rising from the held state. A window counts only with eight full-swing cycles whose
       halves agree within 1 MHz.
     - ``figring.measure.window_frequency`` in every bench, with ``tests/test_measure.py``.
       Bench startup at every corner at V_CTL 0.5 and 1.1 V (row settle).
   * - R4
     - At ss and -40 C with V_CTL 0.5 V, I_CTL is a few nA, so code 0 runs at a few MHz
       and a GHz window sees no cycle.
     - medium
     - Four DAC floor units stay on. The range deck runs the slow point for 150 ns and needs
       ten of its own periods.
     - Bench range at ss_cold, which prints the cycle count of each window (row range_low).
   * - R5
     - With the DAC switches open while EN is low, the units fall into triode and kick the
       slow common gate at enable, so I_DAC overshoots by 50 to 70%.
     - high
     - While EN is low every unit is steered to VSS, so the common gate never moves.
     - Bench startup at ss_cold and V_CTL 0.5 V (row settle). I_DAC at 20, 50 and 100 ns
       after EN is printed by the DAC block deck, ``benches/blocks/dac.sp``, and not by the
       whole-macro bench, which has no current probe between blocks.
   * - R6
     - Summing I_DAC at the VBN diode caps VBN at 0.69 V at ss_cold and leaves too little
       headroom for unit, cascode and switch at code 63.
     - medium
     - Currents sum at ISUM, a wide low-density NMOS diode at or below 0.6 V at ss_cold,
       with separate mirrors for VBP and VBN.
     - DAC block deck at ss_cold, which prints the unit saturation margin at IOUT 0.6 V.
       Bench range at ss_cold prints V(ISUM) at code 63.
   * - R7
     - The triode NMOS with its drain near 0.6 V is saturated up to V_CTL 1.0 V, so I_CTL
       follows the supply and band_high fails at ss, 105 C, 1.14 V.
     - high
     - An NMOS cascode biased from IAUX holds the triode drain near 0.15 V.
     - Bench band at ss with 105 C and 1.14 V (row band_high). Bench pushing (stretch row
       supply_pushing).
   * - R8
     - A 5 ns staircase through the codes leaves a quarter of each step in the next window,
       so a -10 MHz step can read as +1 MHz.
     - medium
     - Each code starts from its own operating point after alterparam and reset.
     - ``tests/test_post.py``: a -10 MHz step is reported, and a lagged staircase is refused
       by the halves check.
   * - R9
     - Bisection trims and V_CTL staircases in every band run take about 470 CPU minutes.
     - high
     - Band prints coverage only, trimmed measures the rest at three corners, V_CTL moves by
       alterparam from an operating point, planted faults go on short rows.
     - One whole CI run, with the CPU time of each bench in the README's results.
   * - R10
     - The driver needs about 445 uA, over a 400 uA budget line.
     - low
     - Driver line raised to 450 uA; cap_cmim sized for 2 pF at the bcs corner.
     - Bench trimmed prints pdc_mw at typical (row dc_power). The driver block deck prints
       the driver's own supply current.
   * - P1
     - Output power follows the last stage's current, so ff at -40 C and 1.26 V gives more
       power than either locked extreme, and ss at 105 C and 1.14 V gives less.
     - medium
     - The trimmed bench runs at both crossings with the same limits.
     - Rows pout_max_ff_cold, pout_min_ff_cold, pout_min_ss_hot and pout_max_ss_hot of
       ``signoff/figring.toml``. At ff, -40 C the macro gives -18.0 dBm at most. At ss,
       105 C the trim search refuses 4.0 GHz, so the rows are not measured and stand in
       ``signoff/pending``; the driver block deck gave -25.6 to -28.5 dBm there.

2. Review of the first-cut changes
----------------------------------

The findings of this section belong to the first cut's shared-starving ring, which the
current-fed ring of section 3 replaced. Each row's status is given in section 3.

The first cut departed from the plan in two places. The ring's three stages share one
starving pair, because a pair in each stage stopped at ff, 105 C and low current (see
``doc/failures/ring-per-stage-starving.rst``). The triode NMOS of the bias generator has its
drain near 0.25 V instead of 0.15 V, for a steeper control law above V_CTL 0.8 V. A reviewer
with no part in either change worked cases through both, with three short block runs of the
real ring, bias and driver cells and ideal stand-ins for the DAC outputs. The findings below
are open in this first cut and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - With shared rails the starving devices sit in triode (0.12 V across the PMOS and
       0.07 V across the NMOS at ss_cold, code 41, V_CTL 0.8 V), so the ring current is set
       by the supply and not by the bias. Pushing was 4.4 GHz/V at ss_cold and 5.7 GHz/V at
       ff, -40 C, and upper tuning is capped.
     - high
     - Open. Starve one side only, so that the starving device has the whole headroom, or
       return to a pair a stage with the dead band solved another way.
     - Bench pushing (stretch row supply_pushing) and bench band at every corner (rows
       band_low and band_high).
   * - A2
     - The shared rails pull the ring's centre 26 to 127 mV below VDD/2, while the driver's
       first inverter switches at its own threshold, so the output duty cycle reaches 59 to
       64% at ff, -40 C, 1.26 V and H2 rejection falls to 6.3 to 8.9 dB there.
     - high
     - Open. Self-bias the driver's first inverter behind AC coupling, or centre its
       threshold on the ring's swing.
     - Bench trimmed at every corner and at the two crossings (rows h2_rejection and the
       pout rows of the crossings).
   * - A3
     - With EN low, the hold devices make a DC path from VDD through NODE2, the shared
       RAILP and RING to VSS: 23 to 52 uA of ring current while disabled.
     - medium
     - The NODE2 hold device is kept as an always-off load for equal node loads, so the
       path is cut.
     - Bench startup at every corner starts from the held state (row settle). Standby
       current has no bench yet.
   * - A4
     - The cascode offset comes from a MOS resistor, so the triode drain spreads from 0.14
       to 0.42 V over corners. At ss, 105 C the triode NMOS is saturated for V_CTL up to
       0.8 V, and I(1.1 V)/I(0.8 V) falls to 1.43 at ff.
     - medium
     - Open. Derive the drain voltage from the reference current, or return to 0.15 V and
       take the upper tuning from the fix of A1.
     - Bench band at ss with 105 C (row band_high). A bias sweep at five corners is not
       written yet.

3. Second review: the current-fed ring
--------------------------------------

The first cut ran from the supply and spread by 1.95 GHz over process, so the plan was
revised to a current-fed ring: one PMOS header, a decoupled rail, a triode drain derived from
the reference current, an AC-coupled self-biased driver input and an iterating trim search.
A reviewer with no part in the revision worked cases through it by hand. The table keeps the
findings with the fix as built and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Code 63 at V_CTL 1.1 V cannot raise the header current enough for 5.1 GHz at ss,
       because the header runs out of drop (hand estimate 4.6 GHz at 105 C, 5.0 GHz at
       -40 C).
     - high
     - The header is 120 um wide (24 fingers of 5 um, L 0.3 um) and drops about 20 mV at
       the plain ring's current with its gate at VSS. A top-end pull in the bias generator
       sinks current from the header gate near the top of V_CTL (F1 below replaced the
       first fix, a comparator).
     - Bench range at every corner (row range_high), and once at ss, 105 C, 1.14 V as a
       crossing run.
   * - S2
     - A larger driver input slows the ring, and the output stage alone spreads more than
       the power line allows.
     - high
     - The dummies are gone and the whole driver load sits on RING. The driver input is
       AC-coupled through 19 fF into a self-biased first inverter (about 4.5 fF seen from
       RING), and the chain is sized at ss, 105 C, 1.14 V with the real ring swing.
     - Bench trimmed at every corner and at both crossings (rows pout_min, pout_max,
       h2_rejection, h3_rejection and the four crossing rows). The driver block deck at
       the crossings and with the rail 0.1 V off.
   * - S3
     - rppd at wcs with ff devices pushes 4.0 GHz below code 0.
     - high
     - The trim reach is sized at the locked corners with room for the crossed pairings.
       Beyond code 0 or 63 the search returns the end code with a flag that the benches
       print as trim_outside_span.
     - ``tests/test_trim.py`` (both end codes). Bench band once with the passives crossed
       (``doc/crossings.rst``): 4.0 GHz lies inside the span at ss_bcs (code 50) and ff_wcs
       (code 7), though code 0 at ff_wcs gives 3.739 GHz against the plan's 3.7 GHz.
   * - S4
     - An I_CTL share of 0.4 gives a step over 60 MHz at code 0 at the worst corner.
     - high
     - Eight floor units in the core and a floor of 16 reference units in the bias generator
       lift the bias current at code 0, and composite ISUM mirrors keep the copy ratio from
       following supply and temperature. The largest step in the CI run named in the README is
       36.0 MHz at tt, 29.8 MHz at ss_cold and 44.0 MHz at ff_hot, and 35.5 to 36.7 MHz in
       the ten samples.
     - Bench lsb at every corner and in ten samples (rows lsb_step, lsb_monotonic and both
       mismatch rows).
   * - S5
     - The triode drain moves with I_CTL, because it sits at the cascode gate less the
       cascode's own V_GS.
     - medium
     - The cascode gate is IAUX times rppd plus a replica diode carrying half of I_CTL at
       the cascode's density; a sink below the replica removes that half again, so the
       resistor carries IAUX alone. In a DC lab deck of the bias generator with the
       triode device at its final 0.35 um, the drain at V_CTL 0.8 V was 0.245 V at tt,
       0.266 V at ss_cold and 0.226 V at ff_hot, within 9% of its tt value.
     - The core and bias block deck at every corner and crossing. The budget line of 1.8
       for I_CTL(1.1 V) over I_CTL(0.8 V) is missed (see
       ``doc/failures/bias-triode-mobility.rst``) and listed.
   * - A1
     - Shared starving rails leave the starving devices in triode.
     - high
     - Closed by the current-fed ring, whose header carries the mean current behind a
       decoupled rail.
     - Bench pushing (stretch row supply_pushing) and bench band (rows band_low and
       band_high).
   * - A2
     - The ring's centre below VDD/2 moves the driver's duty cycle.
     - high
     - Closed by the self-biased AC-coupled input. The driver block deck gives 49.3 to
       51.4% duty at every corner and crossing.
     - Bench trimmed (rows h2_rejection and h3_rejection).
   * - A4
     - The triode drain spreads from 0.14 to 0.42 V over corners.
     - medium
     - Closed by the reference-derived drain of S5.
     - The core and bias block deck at every corner and crossing.

4. Third review: the design as built
------------------------------------

A reviewer read the landed cells, benches and sign-off configuration of the current-fed ring,
ran short decks of the schematic cells inside the project's pin drives, and read the logs of
a clean-clone CI run. The table keeps the three findings taken up here with the fix as built
and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The bypass comparator leaves a gap in the tuning curve. At ss, 105 C, 1.14 V and
       code 50 no V_CTL gives 3.97 to 5.10 GHz, and band_high reads the flat top above the
       trip.
     - high
     - The comparator is replaced by a top-end pull: a pair compares V_CTL with a knee and
       sinks current from the header gate through the series resistor, with no switch in
       the path (``doc/failures/bias-bypass-gap.rst``). The band bench reads the whole
       curve from a ramp and bounds its local gain under two rows of the project's own.
     - Bench band at every band point (rows band_low, band_high, tuning_gain_band,
       tuning_gain_outside, tuning_monotonic), and ``tests/test_tuning.py`` with a smooth
       curve, steps inside and above the band, a falling curve and a flat top. The pull
       still steepens the curve inside the band well beyond 10 GHz/V at the 1.14 V band
       points (``doc/failures/bias-pull-gain.rst``), and that row is listed.
   * - F2
     - The trimmed bench reports power at frequencies it never checked, interpolated across
       the comparator's gap (3.904 and 3.921 GHz for 4.0 and 4.25 GHz at ss, 105 C, 1.14 V).
     - medium-high
     - Each power run is refined by the secant on the power runs' own frequencies, within
       eight runs a target, and must land within 5 MHz of 3.75, 4.0 or 4.25 GHz, or the bench
       fails naming the target and the nearest frequency found. Every power run's V_CTL and
       frequency is printed.
     - Bench trimmed at every corner and both crossings, and ``tests/test_trimmed.py``,
       where a gapped curve must fail and the case that read across a step is gone.
   * - F3
     - The triode drain's resistor carries IAUX plus the difference of two single-device
       copies of half of I_CTL, so a copy's offset moves the drain and the ring's frequency
       after the trim. No band point ran with mismatch.
     - high
     - The sink pair is 8u/1u and both copies are 4u/1u, with the sink copy 5% narrower to
       keep the drain's law (``doc/failures/bias-drain-copies.rst``). In 30 draws of the
       drain block deck at ss, 105 C, 1.26 V the drain's spread at V_CTL 1.1 V fell from
       7.59% to 4.79% (one sigma). Sinks of 16u/2u gave 3.80%, but they slowed the drain
       reference's loop until the lsb bench at ff_hot failed its halves check
       (``doc/failures/bench-lsb-ff-hot-drift.rst``).
     - ``make drain-mismatch``, and ``make band-mismatch``, the band bench in ten mismatch
       samples at ss, 105 C, 1.14 and 1.26 V with the 8u/1u sinks, recorded in
       ``doc/crossings.rst`` section 7. band_low missed in 3 of the 10 samples at 1.26 V
       (worst 3.789 GHz, codes 51 to 58), and band_high and both rows at 1.14 V were met in
       all ten. The miss stays listed. ``make records`` gives the model's trim yield, 1000 of
       1000 draws at each process, but the model draws the DAC's units alone and not the
       drain reference's copies, so it does not cover this finding.
   * - F4
     - With IREF open and EN high the bias loop starts without the reference and the ring
       runs untrimmed, near 1.08 GHz at tt, code 32 and V_CTL 0.8 V.
     - medium
     - A reference detector (``cells/figring_detect.spice``) compares two copies of IREF
       with a long NMOS sink and gates EN, so that the DAC, the bias generator and the ring
       stay held while no reference current flows.
     - Bench noref (row noref_swing, at most 50 mV of ring swing with IREF open) at every
       corner, and the planted fault ``tests/faults/detect_output_unused.patch``, which
       ties the gated enable back to EN.
   * - F5
     - Standby current of 69.7 to 92.1 uA against the 60 uA line, about 17 uA of it in the
       driver's bias resistor, which sat across the supply while EN was low.
     - medium
     - The driver's first inverter is cut from VDD by a header while EN is low and its
       output is pulled to VSS, so both ends of the bias resistor rest at VSS.
     - Bench standby at every corner. The row still misses, because the DAC's and the
       floor's units stay steered to VSS while disabled, and it stays listed.
   * - F6
     - CI took 85 minutes on 8 cores against the 80-minute line, two thirds of it in the lsb
       runs.
     - medium
     - The range bench's slow point runs 40 ns and only runs 150 ns when its window holds
       too few cycles, the trims of the band and pushing benches run at the 5 ps step, and
       the longest benches are listed first. Every bench drops the extracted core's 52 idle
       dummies before its run (about 30% of a run), and the startup bench runs 200 ns. The
       lsb runs keep 10 ns a code, because shorter runs left ff_hot's middle codes over the
       1 MHz halves check and ss_cold's slowest codes under eight cycles. A run without
       mismatch merges identical parallel transistors into one device of m = N (38% off an
       lsb run at tt, same frequencies to 1 kHz), and an lsb code whose window fails the
       halves check runs again for 16 ns and is read from 10 ns.
     - The clean-clone run at 2563ce6 took 65 minutes, within the 80-minute line. Its 445
       CPU minutes miss the aim of 360, and the plan's 8 CPU minutes for an lsb run are missed,
       because the ten lsb runs in mismatch samples keep every unit. Both stay listed.

   * - F7
     - Enable settling at the trimmed code at the pull's onset: 137 ns at ss, -40 C,
       1.26 V, code 50.
     - high
     - Pull mirror at 2.7 times the current, cascoded copy, standing diode current.
     - Row settle_pull_onset and ``make settle-scan``.
