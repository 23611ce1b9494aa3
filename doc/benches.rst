LNA benches
===========

The LNA is judged by signoff on six benches in benches/, each a plain ngspice
deck with a title line. A deck instantiates ``lna`` by name with its trim
ports, feeds it from ``{vdd}``, trims it at test and prints each figure as
``name = value``. signoff supplies the models, the extracted netlist, the
temperature, the seed and the corner, so a deck holds no model or cell of its
own. Runs outside ``make`` need ``PDK=ihp-sg13g2`` in the environment, because
the default kit of the machine is another one. Every ngspice run is
single-threaded. signoff sets ``num_threads=1`` for its own runs, and each
bench sets it again as its first control line, so that the runs of
``make check-lna`` are single-threaded too.

.. list-table::
   :header-rows: 1
   :widths: 10 40 28 22

   * - bench
     - analysis
     - short form in CI
     - figures
   * - sp
     - ``.sp`` with two 50 ohm ports
     - 19 points over the band and 1991 from 0.1 to 20 GHz
     - s21_min_db, s11_max_db, s22_max_db, mu_min
   * - nf
     - ``.noise`` with a noiseless 50 ohm source and load, F referred to
       290 K
     - 19 points over the band
     - nf_max_db
   * - supply
     - operating point at 0.9 V and at 0.75 V, gain at 2.7 GHz at both
     - as planned
     - idd_ma, gain_drop_db
   * - step
     - transient without RF, with two power-up ramps and two supply steps
     - as planned
     - idd_on_ma, settle_us
   * - p1db
     - one tone at 2.7 GHz (with band=1 also at 1.8 and 3.6 GHz, in turn),
       input power stepped up by 2 dB from -40 dBm
     - at most 20 powers a frequency
     - ip1db_dbm, gain_small_db
   * - iip3
     - two tones at 2.65 and 2.75 GHz, -40 and -34 dBm a tone
     - two runs
     - iip3_dbm

The band is 1.8 to 3.6 GHz. Each short form of the small-signal benches must
take under a minute a corner on the extracted netlist on one core, and the
two large-signal benches together under two minutes, which they do not meet
(see Run time under Large-signal benches). Every bench also prints the trim code
(trim_code) and the supply current after the trim (trim_ma). The sp and nf
benches write their band figures with ``wrdata`` to sp_band.dat (S21, S11 and
S22 in dB) and nf_band.dat (NF in dB) in the run folder, for the datasheet and
``lawvce model``.

Generated benches
-----------------

The committed benches are generated. ``lawvce benches`` (``make benches``,
run by ``make`` after ``make size``) reads the trim table
build/lawvce/trim.csv that ``lawvce size`` writes, and writes
build/benches/NAME.sp from benches/templates/NAME.sp. The copies in benches/
must equal the built ones, which signoff/lna.toml checks under ``rebuilt``. A
template is an ordinary bench with three marks, each on a line of its own.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - mark
     - where
     - replaced by
   * - ``* @DUT@``
     - ahead of ``.control``, once
     - the ``xdut`` instance with the ports
       ``rfin rfout vdd 0 trim[6] ... trim[0]`` and one controlled source a
       trim bit
   * - ``* @TRIM@``
     - the line after ``.control``
     - ``set num_threads=1`` and the trim search
   * - ``* @HOLD@``
     - the line after every ``reset``, with the same indent
     - the code set again, bit by bit, with that indent

The generator fails on a template that breaks one of these rules, that has no
supply source ``vsup vdd 0``, that instantiates ``xdut`` itself, or that names
a plot by its number, and on a missing or garbled trim table. The second line
of a generated bench names its template.

Trim at test
------------

Each trim input is driven by a voltage-controlled source from ``vdd`` whose
gain is the bit, so a set bit follows the supply at every corner and during
the ramps of the step bench. The search runs at 27 degrees C (``option
temp=27``) with the supply at 0.9 V. It is a successive approximation from the
most significant bit, one operating point a bit, that keeps every bit whose
trial current does not exceed the target. The bench then prints the code and
the current, and prints an ngspice error, which voids the run, when the
current is above the target (the target lies under the range) or more than
2 % under it (above the range, or missed by the search). ``reset`` returns the
corner's temperature and supply and also undoes every ``alter``, so the code
is set again before the bench's own analyses, and again after any later
``reset``.

The search finds the largest code only where the supply current rises with
the code. Where it does not, the search keeps the code its path reaches, and
the 2 % check is the only guarantee: a run that is not void has a supply
current within 2 % under the target at 27 degrees C and 0.9 V. The cases of
tests/trim.test show both outcomes on a made-up block whose bit 5 takes
current away.

ngspice numbers its plots on one count across every analysis, so after the
eight operating points of the search no bench may name a plot such as
``sp1`` or ``tran1``. A bench prints a figure before its next analysis, keeps
the name of a plot in a variable (``set name = $curplot``), or uses
``setplot previous`` right after ``noise`` for the spectra.

Solver
------

The sp, supply and step benches select ngspice's KLU solver (``.options
klu``). With the wire resistance of ``parasitics = "rc"`` the extracted lna
has 895 nodes, 2389 resistors and 973 capacitors, against 53 nodes and 337
capacitors with ``"c"``. Every operating point of the trim search then needs
dynamic gmin stepping (about 270 iterations), and the default Sparse solver
takes about 15 ms an iteration where KLU takes about 3 ms. The nf bench keeps
Sparse, because ngspice 45 has no noise analysis with KLU. The 10 ms ramp of
the step bench is taken in steps of up to 10 us (about 1000 time points in
place of 10000).

The benches of commit 3a1e212 were run by ``signoff sim CONFIG BENCH
--corner CORNER --samples 0 -j 1`` against those of commit 8d993ae at all
five corners. On the schematic and with ``"c"`` no figure moved by more
than 1e-5 of its unit (dB, mA or us), and no trim code changed. Magic's
``"rc"`` extraction is not repeatable from run to run (973 or 975
capacitors), so figures on it move by up to 0.003 dB between extractions
whatever the solver. On one extracted netlist, KLU and Sparse agree within
1e-6 of every figure.

.. list-table:: ngspice time of one run on the extracted lna with ``"rc"``, one core (s)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - bench
     - typical
     - slow_hot
     - fast_cold
     - slow_cold
     - fast_hot
   * - sp, Sparse
     - 64
     - 65
     - 109
     - 65
     - 109
   * - sp, KLU
     - 18
     - 18
     - 29
     - 15
     - 24
   * - supply, Sparse
     - 49
     - 54
     - 80
     - 44
     - 129
   * - supply, KLU
     - 9
     - 11
     - 17
     - 8
     - 20
   * - step, Sparse, 1 us steps
     - 556
     - 498
     - 1187 (void)
     - 470
     - 812
   * - step, KLU, 10 us steps
     - 73
     - 82
     - 94
     - 99
     - 110
   * - nf, Sparse
     - 40
     - 37
     - 76
     - 32
     - 88

With Sparse the step bench at fast_cold is void, because an operating point
of its trim search failed after gmin stepping, source stepping and the
transient operating point. With KLU it passes.

Rows
----

The rows below hold on the extracted netlist at each of the five corners of
signoff/lna.limits.toml (typical, slow_hot, fast_cold, slow_cold and
fast_hot) unless the last column says otherwise. The five rows marked as added
are not in the locked file and are carried by signoff/lna.toml.

.. list-table::
   :header-rows: 1
   :widths: 18 22 16 44

   * - row
     - figure
     - limit
     - where
   * - s21
     - sp.s21_min_db
     - at least 16 dB
     - over the band
   * - s11
     - sp.s11_max_db
     - at most -10 dB
     - over the band
   * - s22
     - sp.s22_max_db
     - at most -8 dB
     - over the band
   * - stability
     - sp.mu_min
     - at least 1
     - 0.1 to 20 GHz
   * - nf
     - nf.nf_max_db
     - at most 3.5 dB
     - over the band
   * - idd
     - supply.idd_ma
     - at most 2 mA
     - VDD = 0.9 V at each corner
   * - startup
     - step.idd_on_ma
     - at least 0.5 mA
     - after the 1 us and the 10 ms ramp
   * - settle
     - step.settle_us
     - at most 2 us
     - longer of the step down and the step up
   * - s21_mismatch
     - sp.s21_min_db
     - at least 16 dB
     - 30 samples at typical
   * - idd_mismatch
     - supply.idd_ma
     - at most 2 mA
     - 30 samples at typical, VDD = 0.9 V
   * - added
     - sp.s21_min_db
     - at least 16 dB
     - 30 samples at the corner of least S21
   * - added
     - supply.idd_ma
     - at most 2 mA
     - 30 samples at fast_hot, VDD = 0.9 V
   * - added
     - sp.s21_min_db
     - at least 16 dB
     - 30 samples at slow_hot
   * - added
     - nf.nf_max_db
     - at most 3.5 dB
     - 30 samples at slow_hot
   * - gain_at_075
     - supply.gain_drop_db
     - at most 1 dB
     - stretch, 0.9 V to 0.75 V at 2.7 GHz
   * - ip1db
     - p1db.ip1db_dbm
     - at least -25 dBm
     - stretch, at 2.7 GHz
   * - iip3
     - iip3.iip3_dbm
     - none
     - stretch, the worse side, from -40 dBm a tone

The locked row names 2.7 GHz, and the committed p1db bench measures 2.7 GHz
alone. The specification gives iip3 no limit, so the row is printed and
gates nothing. Neither bench is in signoff/lna.toml. On the extracted
block the p1db bench took 1053 to 1370 s a corner in ``signoff run`` at
commit becaf70, which ran it, because every unit transistor of the mirrors
and the trim DAC is a device of its own there. Five corners of that would
add about 50 minutes to CI on two cores. The two benches are in
signoff/large_signal.toml instead, and ``make large-signal`` runs them on the
extracted block at every corner, outside CI. ``signoff run`` therefore
measures neither ip1db nor iip3, and the row lawvce:large_signal stays on
signoff/pending.

Small-signal benches
--------------------

The sp bench drives rfin and loads rfout through 50 ohm ports. It prints the
least S21 and the largest S11 and S22 over the band, and the least
Edwards-Sinsky mu from 0.1 to 20 GHz.

The band is swept linearly in 19 points, 100 MHz apart. The stability sweep
is linear too, in 10 MHz steps from 0.1 to 20 GHz (1991 points), and both
ends of the stability row are points of the sweep. A ``dec`` sweep cannot
serve, because ngspice 45 multiplies the start frequency by a fixed ratio
and stops before passing the stop frequency. With 20 points a decade from
0.1 GHz it ends at 19.95 GHz. At 0.1 GHz a 10 MHz step is 10 % of the
frequency, finer than the 12 % of 20 points a decade, and every band point
lies on the grid. Each sweep compares its point count with 19 or 1991 and
prints an error on a mismatch, which voids the run.

The nf bench prints the largest noise figure over the band. The 50 ohm
source and the 50 ohm load are noiseless (``noisy=0``), so the input-referred
density that ngspice prints is the block's own noise, and the bench forms
F = 1 + v^2 / (4 k T0 50 ohm) with T0 = 290 K. F is therefore referred to a
source at 290 K at every corner. ngspice scales the noise of a resistor with
the circuit temperature, and in ngspice 45 ``temp=16.85`` on a resistor does
not give 290 K either, so neither a plain nor a ``temp=`` source would serve.
``make check-lna`` repeats the bench at the typical corner with a noisy
50 ohm source held at 290 K by ``dtemp`` and compares the two noise figures
within 0.1 dB. Its own decks are trimmed by the same search, with the target
of build/lawvce/trim.csv.

Supply bench
------------

The supply bench prints the supply current at the VDD it is run at as
idd_ma. The idd rows run it at VDD = 0.9 V at every corner, whatever the VDD
of the corner itself. The bench then sets the supply to 0.9 V and to 0.75 V
in turn, takes S21 at 2.7 GHz at each and prints the fall between the two as
gain_drop_db. The reference is always 0.9 V, so gain_at_075 compares the same
two supplies at every corner, including the corners at 0.855 V. The bench
prints no inner currents, because the extracted netlist need not keep the
inner net names. The stage currents of each corner are given in the LNA
reference page.

Step bench
----------

The step bench is a transient without RF at the VDD of each corner, run at
every corner. It checks that the beta multiplier leaves its zero-current
state at power-up and that the supply current settles after a supply step.

.. list-table::
   :header-rows: 1
   :widths: 18 46 36

   * - phase
     - stimulus
     - reading
   * - fast power-up
     - VDD rises from 0 V to the corner VDD in 1 us
     - idd_on_ma, 1 us after the ramp ends (2 us after its start)
   * - step down
     - VDD falls to 0.95 VDD once the current has settled
     - settle time of the supply current
   * - step up
     - VDD returns to the corner VDD once the current has settled again
     - settle time of the supply current
   * - slow power-up
     - a second run in which VDD rises from 0 V to the corner VDD in 10 ms
     - idd_on_ma, 1 us after the ramp ends

The trim search runs first, with the DC value of the supply source at 0.9 V.
Both ramps then start from the discharged state, with every node at 0 V and
the code held, so the trim inputs that are set ramp with VDD. The deck
sets no ``.ic`` or ``.nodeset`` on the bias network, because either would
lift the beta multiplier out of its zero-current state and hide a start-up
leg that does not work. The slow ramp is needed because the dV/dt of the fast
ramp through node capacitance can start a weak start-up leg. The start-up leg
must therefore work at DC.

The bench prints the supply current after each ramp (idd_fast_ma,
idd_slow_ma) and the lesser of the two as idd_on_ma, which the startup row
judges. Reading later than 1 us after the ramp would pass
a reference that starts too late.

The settle time runs from the step edge until the supply current stays
within 1 % of its settled value. The window after each step must be long
enough for the current to reach that value, otherwise the 1 % band is drawn
around a current that is still moving. A current that is not inside the band
by the end of the window is a failed measurement, which voids the run. The
bench prints the longer of the two times as settle_us.

The step up is usually the slower one, because only base current pulls the
bases down against the Miller-multiplied base capacitance. If it misses 2 us,
a small current sink is added at the base-bias node.

Large-signal benches
--------------------

The p1db and iip3 benches are transients. Each drives rfin from a 50 ohm
source of stated available power, loads rfout with 50 ohm and reads the
output power at each frequency of interest by a single-bin DFT over a window
of whole periods, after the bias network has settled under drive. The trim
search runs first, so the drive is applied with the code held.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - setting
     - p1db
     - iip3
   * - tones
     - one, at 2.7 GHz, or with band=1 at 1.8, 2.7 and 3.6 GHz in turn
     - 2.65 and 2.75 GHz of equal power
   * - input power
     - -40 dBm, then up in steps of 2 dB, at most 20 steps (-2 dBm)
     - -40 and -34 dBm a tone, one run each
   * - settling
     - 800 ns at -40 dBm, 400 ns at every later step
     - 500 ns
   * - window
     - the last 10 ns of each step (27 periods at 2.7 GHz, 18 and 36 at
       1.8 and 3.6 GHz)
     - the last 20 ns of the run (one period of 50 MHz, 53 and 55 periods
       of the tones)
   * - time step
     - a sixteenth of the period, as tstep and tmax
     - 20 ps as tstep and tmax, 1000 samples in the window
   * - tolerances
     - ngspice defaults
     - ``reltol=1e-4``, ``trtol=70``
   * - figures
     - ip1db_2700mhz_dbm and the gain at -40 dBm, gain_2700mhz_db (with
       band=1 also those of 1.8 and 3.6 GHz), the least 1 dB point of the
       frequencies run as ip1db_dbm, and the gain at -40 dBm at 2.7 GHz as
       gain_small_db
     - iip3_lower_dbm, iip3_upper_dbm, the lesser as iip3_dbm, and the
       slopes slope_tone_lower, slope_tone_upper, slope_im3_lower and
       slope_im3_upper

The specification's row ip1db reads the 1 dB point at 2.7 GHz, so the
committed p1db bench, which signoff runs, sets ``band=0`` and runs 2.7 GHz
alone. With ``band=1`` it runs 1.8, 2.7 and 3.6 GHz in turn and prints the
least of the three as ip1db_dbm. That takes three times as long, so it runs
outside CI, by ``make settling SETTLING_FACTOR=1 P1DB_BAND=1``.

P1dB bench
~~~~~~~~~~

The source is a behavioural voltage whose power steps in time. The run is
paused at the end of each step (``stop when`` and ``resume``), the gain of
that step is read from its window, and the bench moves to the next frequency
at the first step whose gain is more than 1 dB under the gain at -40 dBm.
The 1 dB point is interpolated between that step and the one before, with
the gain as a ratio taken as linear in the input power in mW. This is exact
for third-order compression.

ngspice shortens its time steps where the block compresses hard, so the
samples of a window are not always evenly spaced. The bench therefore
integrates the output against the cosine and the sine of the tone by the
trapezoid rule over exactly the window, with the output at both ends
interpolated. The run is void when the window is not a whole number of
periods at a frequency, when a step has no output at the tone, or when the
gain has not fallen 1 dB by the highest power.

gain_small_db is the gain at -40 dBm at 2.7 GHz. ``make check-p1db``, in
``make test``, runs the sp and p1db benches on the schematic at typical
through ``signoff sim signoff/large_signal.toml`` and compares gain_small_db
with S21 at 2.7 GHz from the sp bench, within 0.3 dB. The block is not
small-signal at -40 dBm, because the rectified drive already raises its
bias. In ``make check-p1db`` at commit 940d526 gain_small_db was 18.288 dB
against an S21 of 18.006 dB, 0.282 dB over it and 0.018 dB inside the
bound.

IIP3 bench
~~~~~~~~~~

The two tones come from two sine sources in series behind one 50 ohm
resistor. Each run reads the output at 2.55, 2.65, 2.75 and 2.85 GHz. The
intercept of each side is the input power plus half the distance from the
tone down to its neighbouring product, at -40 dBm: 2.55 GHz against
2.65 GHz for the lower side and 2.85 GHz against 2.75 GHz for the upper
side. The slopes are the rise of each output power from -40 to -34 dBm over
the 6 dB of the input.

The run is void when a tone rises at a slope outside 1 +- 0.1 dB/dB, when a
product rises at a slope outside 3 +- 0.3 dB/dB, when the window is not a
whole number of periods of both tones, or when the samples of the window are
not evenly spaced. A slope that is not a number also voids the run.

A single-bin DFT of evenly spaced samples over whole periods is exact for
every frequency under half the sample rate, so the error of the window
comes from the simulation alone. On the test block below, whose products at
-40 dBm lie 59 dB under the tones, the default reltol of 1e-3 gave a product
slope of 3.10 dB/dB and an intercept 0.28 dB over the closed form. With
reltol = 1e-4 the slope is 2.995 dB/dB and the intercept lies within
0.03 dB. reltol also tightens the truncation-error control, which then
shortened the steps on the filtered test block and left the window unevenly
sampled, so trtol is raised to 70 and the step stays at tmax.

Settling under drive
~~~~~~~~~~~~~~~~~~~~

Under drive the base-emitter junctions rectify, the collector currents rise
and the bias points of both stages follow over several hundred nanoseconds.
In a staircase the bias lags the power, and the lag lowers the gain of each
step. The lag matters most at slow_hot, where the gain expands least before
it compresses and the 1 dB point lies where the bias is still moving. The
settling was chosen from runs with both settling times of the p1db bench
scaled by a factor, ``make settling SETTLING_FACTOR=F
SETTLING_CORNERS=slow_hot``, at slow_hot.

.. list-table:: ip1db at slow_hot with both settling times of the p1db bench scaled (``make settling``)
   :header-rows: 1
   :widths: 12 28 20 20 20

   * - factor
     - settling at -40 dBm, later steps
     - 1.8 GHz (dBm)
     - 2.7 GHz (dBm)
     - 3.6 GHz (dBm)
   * - 0.25
     - 200 ns, 100 ns
     - -22.604
     - -21.236
     - -19.864
   * - 0.5
     - 400 ns, 200 ns
     - -22.445
     - -21.017
     - -19.636
   * - 1
     - 800 ns, 400 ns
     - -22.389
     - -20.949
     - -19.567
   * - 2
     - 1600 ns, 800 ns
     - -22.365
     - -20.919
     - -19.534

The row of factor 1 is the bench itself, run by ``signoff sim
signoff/lna.toml p1db --schematic --samples 0``. Each doubling raises the
1 dB point by half or less of the rise of the doubling before, so the bench
lies within 0.07 dB of a staircase held until it settles. A factor of
0.5 would meet the doubled-settling bound of 0.1 dB by only 0.03 dB at
3.6 GHz, and the bench takes twice that settling for a margin.

The bench holds 800 ns at -40 dBm and 400 ns at every later step. The iip3
bench settles 500 ns. The table above was run with band=1 on the benches of
commit 777f7bc. The runs below, on the benches of commit 3086959, compare
``make settling SETTLING_FACTOR=1`` (the committed benches) with ``make
settling`` (every settling time doubled), on the schematic at every corner.
The iip3 runs are void, because the products of the present block rise at
1.7 to 2.2 dB/dB, and the table compares the intercepts that they print
before the slope check.

.. list-table:: ip1db at 2.7 GHz and iip3 with the settling of the benches and with every settling time doubled
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - ip1db (dBm)
     - doubled
     - move (dB)
     - iip3 (dBm)
     - doubled
     - move (dB)
   * - typical
     - -19.769
     - -19.762
     - 0.007
     - -24.535
     - -24.528
     - 0.007
   * - slow_hot
     - -21.034
     - -21.008
     - 0.026
     - -23.281
     - -23.276
     - 0.005
   * - fast_cold
     - -19.071
     - -19.112
     - 0.041
     - -25.739
     - -25.733
     - 0.006
   * - slow_cold
     - -20.676
     - -20.673
     - 0.003
     - -24.624
     - -24.608
     - 0.017
   * - fast_hot
     - -18.662
     - -18.659
     - 0.003
     - -23.700
     - -23.700
     - 0.000

No figure moves by more than 0.041 dB, against the bound of 0.1 dB.

Run time
~~~~~~~~

In the runs of ``make settling SETTLING_FACTOR=1`` above, each on one core
of five, the p1db bench at 2.7 GHz took 183 to 223 s a corner and the iip3
bench 44 to 49 s, so both benches together take 230 to 270 s a corner on one
core, about twice the two minutes allowed for them. With band=1
(``P1DB_BAND=1``, each run on one core of six) the p1db bench took 539 to
689 s a corner. The time goes to the settling under drive, about 5 us of
simulated time at each frequency in steps of a sixteenth of a period.

Shorter runs were tried on the schematic and rejected. Their figures are in
doc/p1db_attempts.csv, made on copies of the bench of commit 8d993ae that
differ only in the settings of the table.

* Eight points a period halve the time. At typical the 1 dB point at
  2.7 GHz lay within 0.06 dB of the run at 32 points, but the doubled
  settling then moved it by 0.22 dB at typical, and the run at fast_hot
  stopped with a time step too small, at both settlings.
* Twelve points a period put the 1 dB point 0.09 dB from the run at 16
  points and 0.12 dB from the run at 32, so it gains too little to pay.
* A jump from -40 dBm straight to -30 dBm, with 400 ns and 200 ns of
  settling, took 100 s a corner at eight points, but the doubled settling
  moved the 1 dB point by up to 0.17 dB. At typical the gain is already
  1.5 dB over its value at -40 dBm at -30 dBm, so the jump leaves the bias
  far behind the power.

The bench therefore keeps sixteen points a period, 2 dB steps from -40 dBm
and the settling of the first table, and the two-minute bound stays unmet.

Test block
~~~~~~~~~~

tests/large_signal.test generates both benches from their templates with the
trim table of the tests, replaces the block by a made-up one from
tests/cases/ and runs them, so the control code of the product is the code
under test. benches_cubic.spice has a 50 ohm input and gives
y = a1 x + a3 x^3 of the input voltage behind 50 ohm. For a tone of
amplitude A at the input, A^2 = 4/3 a1 / abs(a3) at the intercept and
A^2 = (1 - 10^(-1/20)) 4/3 a1 / abs(a3) at the 1 dB point. With a1 = 14 and
a3 = -2000 both benches reproduce these within 0.2 dB. The other cases plant
a window of 10.1 ns and of 19 ns on a copy of the bench, put the slopes of
the tones and of the products on each side of their bands (with a
fifth-order term from benches_fifth.spice), put the 1 dB point 0.2 dB under
and over the highest power, and make each frequency and each side the least
in turn with the filters of benches_filtered.spice. A block without
compression or without output voids the run. ngspice evaluates ``x^3`` and
``pow(x, 3)`` in a behavioural source as the cube of ``abs(x)``, so the
made-up blocks write their powers as products.

Mismatch
--------

Mismatch runs the sp and supply benches on 30 fixed seeds. A sample is one
run, and every sample must hold its limit. Each sample is trimmed at test
with its own mismatch, which signoff keeps across ``alterparam`` and
``reset``. The locked rows s21_mismatch and idd_mismatch take their samples at
the typical corner, where neither limit binds. signoff/lna.toml therefore adds
four rows with the same limits. idd_mismatch_hot runs the 30 idd samples at
fast_hot with VDD = 0.9 V, and s21_mismatch_slow runs the 30 S21 samples at
slow_cold. s21_mismatch_slow_hot and nf_mismatch_slow_hot run 30 samples of
S21 and NF at slow_hot, where VCE1 is least and the trim, which holds the
total current, moves the replica's area error into the stage-1 load. The typical current
budget must leave room for the spread at fast_hot. The kit gives each
npn13G2 instance an area factor with a sigma of 10 %, and every stage current
of this block follows the single replica instance.
