Design review
=============

The plan of lawvce was read against the requirements for faults in ordinary
operation, at limits and errors, and against the budgets. Findings R1 to R14
below are the faults that this reading found, each with the fix that the plan
now carries. The figures in the failing cases are those of the review, and no
run in this repository has reproduced them yet.

Each row names the test or run that covers it, or says plainly that it is
not built yet. Nothing is signed off yet. ``signoff run signoff/lna.toml``
ends SIGNOFF OPEN, because the rows of the LNA stand in signoff/pending.
npn_cell passes drc, lvs and pex in that run, and no row below rests on it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The termination equations carried the correlation terms with the
       opposite sign to (A.1) of the Appendix of Performance Analysis of
       Transimpedance Amplifiers in Various Technologies, so the Nx = 4 cell
       at 0.43 mA/um2 and 2.7 GHz gave Yopt = 0.164 + j0.272 mS instead of
       0.164 - j0.272 mS, and the planted Bcor flip would have restored the
       correct value unnoticed. The review's own figures disagree here:
       its Zopt of 1785 + j933 ohm is not the inverse of
       0.164 - j0.272 mS, which is 1626 + j2696 ohm, the value R2 quotes.
     - high
     - The resistive run uses -2 R0 Re(C) and the reactive run
       +2 X0 Im(C). The Yopt check fails when Bopt of the cell at 2.7 GHz
       is not negative.
     - Unit cases on made-up spectra, not on the cell:
       noise-terminations-positive and noise-terminations-negative recover
       C in both signs of Bcor, and noise-r1-inductive-source gives
       Bopt < 0 and shows that the reversed signs move Yopt (all in
       tests/noise.test). For the cell, ``make check-yopt`` gives
       Bopt = -0.248 mS at 1 mA/um2 and 2.7 GHz, and the bcor_sign fault of
       ``signoff run`` is caught.
   * - R2
     - The direct-NF check used 30 + j20, 80 - j40 and 150 + j60 ohm, all far
       from Zopt (about 1.6 + j2.7 kohm), where the wrong-sign extraction is
       off by at most 0.14 dB and passes the 0.2 dB bound.
     - high
     - The check compares F at Zopt, conj(Zopt) and 50 ohm at 2.7 GHz.
     - ``make check-noise``: direct_nf_error_db = 0.0033 at Zopt,
       conj(Zopt) and 50 ohm. With the Bcor sign flipped, the Yopt check
       finds a neighbour 0.030 dB quieter.
   * - R3
     - The NF budget took RF1 as 50/RF1 (0.35 dB at 596 ohm) where the
       shunt-feedback stage gives about 0.8 dB, and the match with
       RF1 = 596 ohm needs RL1' = 584 ohm, which leaves VCE1 at 0.19 V at
       0.855 V and 70 degrees C.
     - high
     - RL1 is set from the headroom first and RF1 from the match. The NF
       budget closes at 2.95 dB with RF1 at 0.6 dB and RL1 at 0.2 dB.
     - The noise-contribution table of the LNA reference page
       (``make lna-report``, run by ``make test``) and the nf row on the
       schematic. RF1 from the match alone (461 ohm) leaves NF at 4.75 dB
       at slow_hot in ``make size``, which raises RF1 until NF holds
       (1865 ohm, 3.45 dB).
   * - R4
     - The headroom limit in ``choose`` needs VBE at 0 degrees C with
       hbt_wcs, which the sweep did not write, and at 1 mA/um2 this VBE is
       0.813 V against 0.775 V typical.
     - medium
     - ``sweep`` writes the column vbe_cold_wcs for each density.
     - ``make sweep`` writes vbe_cold_wcs (0.806 V at 0.79 mA/um2).
       choose-read-density_no_cold and choose-run-fails-density_no_cold in
       tests/choose.test read a table without the column and expect a
       failure with no table written.
   * - R5
     - A 60 mV headroom allowance admitted only 0.43 mA/um2, so Q1 needed
       37 emitters and their Cmu (77 fF) held S21 at 14.3 dB at 3.6 GHz.
     - high
     - The allowance is the base-resistor drop plus 15 mV for the pass
       device. ``size`` checks S21 at 3.6 GHz and moves to the next density
       in noise-measure order when it misses.
     - choose-density-headroom and choose-density-headroom-edge in
       tests/choose.test hold the allowance. sizing_attempts.csv records
       every density tried, and size-step-fail-then-pass and its reverse in
       tests/size.test hold the step-over. No density meets S21 and NF
       together, and the s21 row stays pending at 13.81 dB.
   * - R6
     - The replica did not carry the IB1 RB1 drop (6.4 mV at typical), so
       IC1 fell to 0.68 of its mirrored value at wcs and 70 degrees C and
       S21 lost 2.4 dB from typical to slow_hot.
     - high
     - The replica base is fed through ratio times RB from the same
       pass-device node as Q1.
     - The operating-point table of the LNA reference page
       (``make lna-report``, run by ``make test``): IC1 at slow_hot is
       0.738 mA against 0.768 mA at typical. The table does not report the
       replica's own current or VBE.
   * - R7
     - The PTAT reference scales the currents with T/R, so 1.8 mA at
       27 degrees C reaches 2.27 mA at 70 degrees C with rppd bcs, and no
       corner paired hot with bcs.
     - high
     - The typical total budget is 1.55 mA. The locked corner fast_hot
       (ff, bcs, 70 degrees C) takes idd at 0.9 V, and slow_cold holds the
       headroom.
     - The idd row at fast_hot in ``signoff run`` (1.966 mA). IC1 rises
       33 % from typical to fast_hot (``make lna-report``), more than the
       26 % of the plan, so the typical total is 1.44 mA rather than
       1.55 mA.
   * - R8
     - ngspice gives the 50 ohm source its noise at the circuit
       temperature, so at 70 degrees C a block whose true NF is 3.5 dB reads
       3.11 dB.
     - medium
     - T0 is 290 K throughout. The nf bench of the LNA has a noiseless
       source and load and refers F to 290 K, and the direct-NF check holds
       its noisy source at 290 K with ``dtemp``, because ngspice 45 gives a
       resistor with ``temp=16.85`` the noise of about temp + 300 K.
     - The direct-NF check of ``make check-noise`` at 70 degrees C (error
       0.0027 dB). ``make check-lna`` repeats the nf bench with a noisy
       source held at 290 K by ``dtemp`` and gets the same 2.758 dB at
       typical.
   * - R9
     - The Verilog-A fit needs build/extracted/lna.spice and the datasheet
       needs spec/values.csv, and both appear only when ``signoff run`` has
       run in ``make test``, after ``make``.
     - medium
     - The model is fitted after ``signoff extract`` and the datasheet is
       written after ``signoff run``. The datasheet is not under
       ``rebuilt``.
     - Not built yet: CI on a clean clone in the planned order.
   * - R10
     - S11 at 1.8 GHz is -9.83 dB with a 10 pF CIN and -10.27 dB with
       20 pF, COUT needs about 20 pF for S22, and with the other capacitors
       the block comes to about 47,000 um2 against 40,000 um2.
     - medium
     - CIN and COUT are sized from S11 and S22 at 1.8 GHz. The area row is a
       stretch row, expected unmet, and its figure is printed.
     - ``make size`` gives CIN and COUT 10 pF (-21 dB of reflection in
       50 ohm at 1.8 GHz). Not built yet: the area row on the LNA layout.
   * - R11
     - Ropt = 50 ohm at 2.7 GHz needs about 130 emitters and 3.5 mA in Q1,
       1.75 times the 2 mA supply limit, where 37 emitters give Zopt of
       about 201 + j266 ohm.
     - medium
     - emitter_count.csv gives N50, its current and the budget-limited
       count, and the proof block uses the budget-limited count.
     - choose-emitters-binds and choose-emitters-free in tests/choose.test.
       For the default target ``make choose`` gives N50 = 156 at 7.79 mA
       (the review's 3.5 mA is low by half) and 17 emitters within the
       budget, with Ropt = 459 ohm confirmed to 1.5 % by the second
       simulation.
   * - R12
     - Fmin - 1 at 2.7 GHz is 1.40 times the low-frequency limit, so a
       correct extraction fails a 1.3 bound there, while a bound on Fmin
       itself lets a doubled Fmin - 1 pass.
     - medium
     - Fmin - 1 from an extraction at 10 MHz is compared with
       1/beta + sqrt((1 + 2 gm rb)/beta) within a factor of 1.3.
     - ``make check-noise``: fmin_ratio = 1.18 at 10 MHz, rn_ratio = 1.15
       at 2.7 GHz.
   * - R13
     - The metal-spacing patch named no build step, so the copied GDS stayed
       clean and drc could not fail, and a patch on the generated plan is
       overwritten by ``lawvce plan``.
     - medium
     - The feedback_short and metal_spacing faults both patch
       lawvce/plan_rf.tcl and rebuild with ``make layout``.
     - The faults check in each CI run, which reports metal_spacing caught
       by drc and feedback_short by lvs (see Faults in doc/layout.rst).
   * - R14
     - The kit's VBIC card was fitted for VCE 0.4 to 2.0 V and VBE 0.65 to
       0.96 V, and a floor plus margin under 0.4 V would bias the block
       outside that range.
     - medium
     - Points outside the range carry the flag outside_model. The bias VCE
       is at least model_vce_min (0.40 V), and vce_floor.csv names the rule
       that set it.
     - The outside_model flag in noise_parameters.csv, and
       choose-floor-model-min in tests/choose.test with the floor under and
       over 0.40 V.

Second reading of the benches
-----------------------------

A second reading of the plan and the specification, with nothing simulated,
found cases S1 to S4. All four concern the step, supply and sp benches of the
LNA. The benches were built to the fixes below, which doc/benches.rst
describes, and the runs named in the last two columns show what held.
S2 and S3 are still open.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 28 16 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - S1
     - The step bench read the supply current 4 us after the start of a 1 us
       ramp, 3 us after the ramp ends, so a weak-inversion beta multiplier
       that leaves its zero-current state late (0.1 mA at 2 us, 1.4 mA at
       3 us) passes, although the locked row asks for the current 1 us after
       the ramp.
     - high
     - step.idd_on_ma is read 1 us after the ramp ends (2 us after its
       start). The limit stays at 0.5 mA.
     - The startup row of ``signoff run``: idd_on_ma is read at 2 us,
       1.02 mA at slow_cold, the least of the five corners.
     - fixed
   * - S2
     - Mismatch runs only at typical, so a sample over 2 mA at fast_hot
       passes both idd rows, because the 1.55 mA budget rises about 26 % to
       1.95 mA hot with low rppd and 3 mV of threshold mismatch in a
       weak-inversion mirror at 70 degrees C moves the current by about 8 %.
       S21 has the same gap at its worst corner.
     - high
     - signoff/lna.toml adds rows that run the 30 idd samples at fast_hot
       and the 30 S21 samples at the corner of least S21, with the limits
       unchanged. The typical current budget must leave room for mismatch.
     - The added rows idd_mismatch_hot and s21_mismatch_slow of
       ``signoff run``. The case held: 11 of 30 samples draw over 2 mA at
       fast_hot (up to 2.219 mA), and every S21 sample at slow_cold is under
       16 dB. The kit gives each npn13G2 instance a 10 % area sigma and both
       stage currents follow the single replica instance, but no recorded
       run separates its share of the spread.
     - still open, listed
   * - S3
     - Start-up is shown only with a 1 us ramp, whose dV/dt injects about
       90 nA through about 100 fF and can start a beta multiplier whose
       start-up leg is too weak, while a 10 ms ramp injects only 9 pA.
     - high
     - The start-up leg must work at DC. The step bench adds a 10 ms ramp
       from the discharged state at every corner with the same 0.5 mA
       limit.
     - The startup row of ``signoff run`` with the 1 us and the 10 ms ramp
       from 0 V (``uic``) at every corner, the lesser current reported. The
       block starts on both. A run with the start-up leg removed, made while
       designing and not recorded, started too, so no bench here shows that
       the leg is needed.
     - open, not listed: the 10 ms ramp is built, but the case it guards
       against is not shown
   * - S4
     - The step bench steps the supply only down (VDD to 0.95 VDD), while
       after a step up only base current (about 0.5 uA at fast_cold) pulls
       the bases down against about 70 pF of Miller-multiplied base
       capacitance.
     - medium
     - The supply steps down to 0.95 VDD and back up to VDD, each step
       settles, and the longer time is reported. If the rise misses 2 us, a
       small sink is added at the base-bias node.
     - The settle row of ``signoff run`` with both steps: the longer time
       is 0.94 us at slow_cold, so no sink was needed beyond the one already on pb1.
     - fixed

Second round: trimmed bias
--------------------------

After the first design missed s21 and s11 at the slow corners and the
current tail at fast_hot, the plan's bias and sizing were changed to a bias
trimmed at test and a sizing search. A second reading of that change found
cases T1 to T5, and a later reading of the documents found T6.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The reference rises by about 1.134 from 27 to 70 degrees C, so a
       target of 1.8 mA at 27 degrees C draws over 2 mA at both hot corners.
     - high
     - The target is 2 mA over the largest slope idd(70)/idd(27) after the
       trim, from the corners and the samples at fast_hot and slow_hot of
       ``make size-search``: 1.720 mA (views/trim.csv), set by a sample at
       slow_hot.
     - The idd and idd_mismatch_hot rows of ``signoff run`` at commit
       b38f921 (1.966 and 1.960 mA). No row runs the supply current over
       mismatch at slow_hot; the 30 samples there in
       views/sizing_samples.csv reach 1.994 mA. tests/size.test holds a
       steeper sample at either corner.
   * - T2
     - A bleed taken from the trimmed reference moves the replica's area
       error into the current of RL1 and lowers VCE1 at slow_hot.
     - high
     - The bleed is mirrored from QB, an npn13G2 at the density of Q1 fed
       from pb1, and the search holds VCE1 at slow_hot over the floor plus
       0.05 V, at least twice the spread of its 30 samples.
     - The own rows s21_mismatch_slow_hot and nf_mismatch_slow_hot of
       ``signoff run`` at commit b38f921 (16.05 dB and 3.40 dB, met on the
       schematic, both missed after extraction). The kept sizing is 41 mV
       short of the VCE1 constraint (LNA proof block, Sizing).
   * - T3
     - A range fitted to the 30 seeds that judge it leaves dice outside it,
       and a binary search fails on a code that is not monotonic.
     - medium
     - The range covers every corner with the replica at 0.6 and 1.4 of its
       area. ``make trim-sweep`` steps every code at typical, slow_hot and
       fast_hot, and ``make trim-spread`` runs 300 samples on other seeds.
     - ``make trim-sweep`` in ``make test`` (least step 0.968 LSB at
       commit b38f921);
       ``make trim-spread`` at the same commit: codes 14 to 71 of 127,
       none at an end, none voided, greatest supply current 1.959 mA.
   * - T4
     - The full sizing search does not fit in CI.
     - medium
     - ``make size-search`` runs outside CI and commits its winner and
       attempts; ``make size`` simulates the winner and its neighbours again
       and fails when a neighbour would be kept.
     - ``make`` in CI; tests/size.test with a stale winner.
   * - T5
     - Halving the input emitters may not fail S11.
     - low
     - The input_emitters fault names spec:nf.
     - The faults check in each CI run, which reports input_emitters caught
       by spec:nf at 5.30 dB (see Faults in doc/layout.rst).
   * - T6
     - The documents hid that mismatch NF misses at fast_hot, that the rows
       need vdd decoupled and vss without inductance, and that the
       extraction lacks wire resistance.
     - medium
     - Stated in signoff/pending, LNA proof block and the datasheet.
     - Not built.
