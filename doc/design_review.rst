Design review
=============

The plan was reviewed before design by reviewers who worked concrete cases through it by hand.
A second reading of the plan added case S1, and the converter runs added S2 and S3. Cases D1 to
D8 come from a reading of the landed design: its leaf schematics, its model, and the drawn
amplifier run inside the converter. Cases E12 and E13 come from a later reading of the converter
on its drawn amplifier and from transistor runs with a continuous input. Case E14 comes from the
coarse-threshold sweeps, and cases E15 to E17 from a review of its fix, which adds a static
preamplifier to every fine comparator, by a reviewer who had only the specification and the plan
with that change. Each case below held
for the plan or the design and was fixed there, except those whose fix column says otherwise.
The last column names the bench or run that covers it in this project.

The fixes of D1 to D6 change sizes, the replica in the bias block, the refresh units' place in
the layout and the fine comparator, and keep the plan's architecture (a switched-capacitor CMFB
with a load replica, top plates reset to VCMH), so the plan was not reviewed again for them.
The fix of E13 changes device sizes and types only, and keeps the sampling arrangement.
The fix of E14 adds devices to the fine comparator, so it was reviewed as a change to the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Reference gates keyed by the previous sample's code tie the held bottom plates to levels
       about 0.4 V away; the kick moves coarse threshold 1 by 5 to 24 LSB when the input jumps
       from 60.5 to 12.5 LSB.
     - serious
     - Windows are self-timed from the dual-rail coarse outputs, both low in reset, so a gate
       closes only after both bounding comparators have decided in this period.
     - ``adc_jump`` at every corner; ``cmp_coarse`` (far-jump errors)
   * - R2
     - No switch conducts at a 0.9 V common mode at 1.62 V and the ss corners.
     - serious
     - Two common-mode domains: bottom plates at 0.40 V with NMOS gates, top plates at VCMH
       (about 1.15 V) with PMOS switches.
     - ``sw_gates`` at every corner (row ``switch_ron``); ``adc_stair`` at ss_cold
   * - R3
     - The fourteen coarse capacitors landing on their taps at PH2 move the outer thresholds by
       0.86 LSB at tt and 1.22 LSB at ss_hot with the strobe 0.5 ns later.
     - serious
     - STC comes 1.15 to 2.5 ns after PH2 over the corners, and the coarse offset budget is
       4 mV. At 0.69 ns, as first built, the shift read 0.44 LSB at ff_cold, and at 0.9 ns
       0.46 LSB at ff with high resistors and capacitors (a crossed corner).
     - ``cmp_coarse`` through the ladder with all fourteen capacitors (row ``coarse_kick``)
   * - R4
     - A planted fault caught only by the staircase reruns it at five corners and pushes CI past
       30 minutes.
     - serious
     - No fault aims at ``adc_stair``, ``agree`` or ``adc_jump``; offsets are found by bisection
       inside one run; the staircase's measured time sets its ``minutes``.
     - CI wall time on 8 cores, recorded in the README
   * - R5
     - The settling budget spent exactly 4.6 time constants and left out the reference source
       and the larger MIM units at cap high.
     - moderate
     - A 4 kOhm string, a source of at most 1.8 kOhm, and a loop time constant of at most 3.8 ns
       at ss_hot with cap high.
     - ``resamp_step`` through the ladder's Thevenin resistance and a reference gate
   * - R6
     - The CMFB nodes have no DC path, so the staircase starts with its control node near 0 V.
     - moderate
     - Each converter bench first settles four amplifiers with their comparator top plates in a
       30-cycle run of its own, at its own corner and view, and starts its CMFB nodes there by
       ``.ic``. It judges nothing unless every amplifier is within 10 mV of VCMH at the first
       judged step.
     - ``adc_stair`` and ``adc_jump`` themselves
   * - R7
     - A stuck amplifier reached its own final value, so a start-up figure counted against it
       read 0 cycles.
     - moderate
     - Cycles are counted until the common mode stays within 10 mV of VCMH over 150 cycles, so a
       stuck amplifier reads 150.
     - ``resamp_start``
   * - R8
     - Levels -1 and 0 gate on an untied bit below T1, so codes 0 to 5 collapse.
     - moderate
     - P(-1) and P(0) are tied high, and N(8) and N(9) too.
     - ``adc_stair`` codes 0 to 7 and 56 to 63
   * - R9
     - A 40-sample sigma scatters by about 11%, so a 4.8 mV comparator fails the 5 mV row one
       time in three.
     - moderate
     - Design for 4.2 mV at the network input, with 30 fF interpolation units.
     - ``fine_offset`` at every corner
   * - S1
     - In the amplify phase the comparator top plates float. When the four residues move
       together, each output sees only its share of the top-plate parasitics, about 220 fF in
       all rather than 630 fF, so crossover rises about threefold and a 60 degree margin on the
       planned load falls to about 31 degrees in the converter.
     - serious
     - The amplify-phase loop rows load the amplifier with the real comparator networks, top
       plates floating, and move the neighbouring residues in step with the one under test.
     - ``resamp_loop`` with the sixteen fine comparators as load and the four amplifiers
       driven alike, with neighbours still and alternately (rows ``pm_diff``, ``pm_cm`` and
       their mode rows)
   * - S2
     - The fine strobe followed CK1 and fell with PH1E, so every fine comparator went back to
       reset as its top plates were released. The reset edge kicked the floating plates up by
       about 0.6 V, and the comparators decided 0.25 V above VCMH. The staircase at tt missed by
       one LSB at 7.5 and 56.5 LSB.
     - serious
     - STF is a pulse that ends 3.7 to 7.7 ns after it starts, while PH1E still holds the plates.
     - ``adc_stair`` at tt; ``clk_phases`` (rows ``fine_strobe_width`` and ``fine_reset_lead``)
   * - S3
     - The sixteen fine comparators share the residue lines. When the coarse decision falls on
       the wrong side, thirteen of them decide strongly one way, and their input pairs'
       gate-drain charge moves two shared residues by about 0.5 LSB during the strobe. A
       comparator with 20 mV at its input then decides wrong, so the staircase at tt missed by
       one LSB at 16.5 and 47.5 LSB.
     - serious
     - Cross-coupled 1.5 um MIM units from each drain of the input pair to the opposite gate
       cancel most of the differential kick.
     - ``adc_stair`` at tt; ``fine_offset`` at every corner for the cost in offset
   * - D1
     - The CMFB settles the output common mode at VCMH plus the CTRL that the amplifier needs
       minus VBP, plus the stray charge on one 30 fF refresh unit divided by its capacitance,
       about 33 mV per fC. The drawn array coupled 3 to 5 fF from OUTP, XP and CSP onto the
       refresh plates, and in the converter the common mode read -8 to -25 mV (scratch
       far-code runs of commit e1a5594 with the extraction swapped in).
     - serious
     - Four refresh units per side in an array of their own with a dummy ring, their nets on
       their own trunks with VSS shields, so no refresh wire runs beside or over an output,
       bottom plate, amplifier input or CTRL (largest coupling left 0.6 fF, inside the
       switches, in the extraction of commit 58ced13). In the CI run of commit 7542aa7 the
       converter's common mode read -2.7 to +2.0 mV.
     - ``adc_stair``, ``adc_jump`` and ``agree`` on the extraction at every corner (common mode
       at the first judged step); ``resamp_cm``
   * - D2
     - The refresh gates on CTRL and VBP had about 40 mV of overdrive at ss_cold and none at
       ss_hot, one weak device a different one at each end, so their charge did not cancel.
     - serious
     - Low-Vt NMOS with standard PMOS on both nodes, so one half conducts with margin from
       0.25 V (CTRL at ss_cold) to 0.85 V.
     - ``resamp_start`` at every corner and at the crossed corners; ``resamp_cm``
   * - D3
     - One 8/1 um low-Vt replica set VBP, and its mismatch reached the common mode multiplied by
       2.5, 8.2 to 9.5 mV sigma over eight mismatch samples a corner (scratch runs of the
       settled-common-mode deck on commit e1a5594).
     - serious
     - The whole load sits on CTRL as standard-Vt devices, whose threshold mismatch is half the
       low-Vt one, and the replica is 72/1 um with a 160 uA sink. The settled common mode reads
       -7.0 to +8.5 mV at 3 sigma on the extraction (CI run of commit 7542aa7).
     - ``resamp_cm``: settled common mode over 20 mismatch samples, mean and 3 sigma within
       10 mV of VCMH at every corner
   * - D4
     - The offset bench referred the offset to the input through the nominal gain of 4, while
       the amplifier measures 3.7 to 3.9 on the schematic and 3.4 to 3.7 extracted (runs of
       commit 7542aa7).
     - moderate
     - The bench measures the gain with a 2 LSB step in the same run and divides by it. The
       model takes the same figure.
     - ``resamp_offset`` at every corner
   * - D5
     - The fine comparator read 4.797 mV at ff_hot against 5 from 40 samples, whose sigma has a
       standard error of about 0.54 mV, so the pass was not demonstrated.
     - moderate
     - Network units of 5 um (53 fF) pass more of the residue to the gates, and the latch was
       resized for speed. The top plates still reset to VCMH. The sigma reads 2.9 to 3.5 mV
       from 40 samples and 3.4 mV from 100 at ff_hot (schematic, CI run of commit 7542aa7).
     - ``fine_offset`` at every corner (40 samples); ``fine_offset_100`` at ff_hot (100
       samples)
   * - D6
     - The fine comparators decide on the rise of STF while the residues are held, and PH1
       starts auto-zero about 0.9 ns later. No row held a near-threshold decision to be
       complete by then, and the comparator as built took 0.5 to 1.6 ns too long for 0.1 LSB.
     - moderate
     - A faster comparator (stronger tail, shorter latch NMOS, wider output stage) and a fine
       strobe driven from CK1 with two inverters fewer. The decision completes 0.06 to 0.31 ns
       before PH1 (schematic, CI run of commit 7542aa7).
     - ``fine_decision`` at every corner: real clock generator and comparator, 0.1 LSB at the
       lowest extracted gain, the residues moving to the opposite sign when PH1 rises
   * - D7
     - The model is static: its SNDR at 9.9 MHz and at 34 kHz agree to 0.02 dB at ff_hot (model
       of commit e1a5594), and its gain is one scalar with no dependence on the residue's size.
     - moderate
     - Not built yet: the amplifier's transfer over its residue range and its settling by step
       size from block runs, the sampling skew between the coarse and residue paths, and a
       transistor DNL check on a fine ramp. Listed in ``signoff/pending``.
     - none yet
   * - D8
     - Of 36 single mutations of the model code, 14 passed its tests, among them 200 identical
       instances, noiseless records and a doubled unit-capacitor sigma.
     - moderate
     - Tests that compare the spread of instances, noisy records and per-position thresholds
       with the values that the given sigmas imply. Each mutation named in the case was applied
       to a scratch copy and failed at least one of them.
     - ``tests/test_model_monte_carlo.py``
   * - E12
     - The converter decks ran at ``reltol=3e-3``, which had been compared with tighter
       tolerances only at tt and ss_hot on older designs, on residues read 20 ns after the gates
       close. On the continuous-sine deck, ``3e-3`` moved the residue lines at the fine strobe
       by up to 0.010, 0.029 and 0.026 LSB at the input against ``1e-4`` at ss_cold, ff_cold
       and ff_hot, more than the 0.02 LSB that a near-threshold decision can afford.
     - moderate
     - The converter decks run at ``1e-3``, which kept every code and stayed within 0.005 to
       0.010 LSB of ``1e-4`` at the same corners, for about 1.2 times the CPU of ``3e-3``
       (``1e-4`` costs 2.6 times).
     - The comparison runs in ``doc/failures.md`` (converter decks at ``reltol=3e-3``);
       ``adc_stair``, ``adc_jump``, ``agree`` and ``adc_sine`` at ``1e-3``
   * - E13
     - A continuous 9.375 MHz sine on transistors read the input that the residue lines resolve
       0.28 LSB from the input at tt and 0.60 LSB at ss_hot, every error pointing away from
       mid-scale, and some codes' centres 1.15 LSB from the input at ss_cold and ss_hot. The
       0.6/0.35 um low-Vt auto-zero switches carried the four sampling units' tracking current
       into outputs loaded by the fine comparators' units, so the summing node did not hold
       while the bottom plates tracked. The amplifiers' sample departed from a pure delay by up
       to 0.38 LSB at ss_hot and lagged PH1E's fall by 0.60 to 1.05 ns, while the coarse
       comparators lagged 0.73 to 1.15 ns (``adc_sine`` and ``resamp_track`` on commit
       a589296).
     - serious
     - Standard-Vt 4/0.15 um auto-zero switches, whose threshold mismatch is half the low-Vt
       one, so they conduct several times better for the same charge mismatch, a 32/0.3 um
       input pair for more transconductance in auto-zero, and 5/0.35 um coarse reset switches
       with a stronger local inverter, so both paths lag PH1E alike. Each attempt on the way is
       in ``doc/failures.md``. In the CI run of commit 9223606
       every continuous-sine row is met except two at ss_cold, where the switch has the least
       overdrive: the residue-resolved input reads 0.27 LSB and the SNDR loss 1.05 dB, both met
       since the fixes of E14 and E18. The tracking
       remainder reads at most 0.17 LSB, the two paths' delays differ by -0.12 to +0.17 ns, the
       offset reads 0.12 to 0.26 mV and the settled common mode -9.5 to +7.9 mV at 3 sigma.
     - ``adc_sine`` at every corner (rows ``sine_centre``, ``sine_instant``, ``sine_resolved``,
       ``sine_correction`` and ``sine_sndr_loss``); ``resamp_track`` (rows ``track_remainder``
       and ``track_delay_diff``); ``resamp_offset`` and ``resamp_cm`` for the cost in offset
       and common mode
   * - E14
     - Inputs stepped by 1/16 LSB fell one code at coarse thresholds at ss_cold and ss_hot.
       Each StrongARM pair's turn-on drew input-following charge from the residue lines.
     - serious
     - A static preamplifier before each latch.
     - ``adc_threshold`` (``make thresholds``)
   * - E15
     - The preamplifier pair and its larger gate load on the plates add offset, and its gain
       (1.85 at ss_hot in the reviewer's runs) leaves the latch's offset, which doubles at the
       higher input common mode, in the sum, so the plan's 4.2 mV estimate no longer holds.
     - moderate
     - The offset is measured rather than carried over: a 12/0.7 um pair, 21 kOhm loads and a
       6/0.5 um latch pair read 2.9 to 3.1 mV from 40 samples (CI run of commit c63390f).
     - ``fine_offset`` at every corner and ``fine_offset_100`` at ff_hot
   * - E16
     - The change's bias figures were wrong. With the source at 0.51 V the pair's Vgs is
       0.72 V, so a 34 kOhm tail carries 15 uA at tt, not 20 uA, and 9.9 to 21.5 uA over the
       corners, with the lowest gain at ss_hot.
     - minor
     - The figures are taken from the built comparator (11 to 24 uA and a gain of 2.6 to 4.3 in
       scratch operating-point runs at the five corners) and the power from the staircase.
     - ``adc_stair`` (row ``power``)
   * - E17
     - The kick stays small only with loads of about 16 kOhm. At 32 kOhm and a 750 mV input,
       the largest a plate sees, a comparator drew 1.3 to 3.5 fC again, and the change was
       shown only up to 300 mV.
     - minor
     - 21 kOhm loads with 6 um hold capacitors on the outputs, and the kick checked up to
       750 mV: at most 0.20 fC at any corner.
     - scratch kick runs of one comparator at the five corners (doc/failures.md)
   * - E18
     - Neighbouring amplifiers moving opposite left the auto-zero loop 53.6 degrees at ss_cold;
       the bench had driven all four alike.
     - moderate
     - Auto-zero switches' n-well at VCMH, so no body effect.
     - ``resamp_loop``: three modes, double injection
