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

The sp, nf, supply and step benches are built. The p1db and iip3 benches
are not built yet, and this page describes them as planned.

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
     - single-tone transient at 2.7 GHz, input power stepped by 2 dB
     - 8 powers
     - ip1db_dbm
   * - iip3
     - two tones at 2.65 and 2.75 GHz, -40 dBm each, 20 ns window after
       5 ns of settling
     - one run
     - iip3_dbm

The band is 1.8 to 3.6 GHz. Each short form must take under a minute a corner
on the extracted netlist on one core. Every bench also prints the trim code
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
     - the line after every ``reset``
     - the code set again, bit by bit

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

Rows
----

The rows below hold on the extracted netlist at each of the five corners of
signoff/lna.limits.toml (typical, slow_hot, fast_cold, slow_cold and
fast_hot) unless the last column says otherwise. The four rows marked as added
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
     - stretch, 2.7 GHz

IIP3 is recorded as a goal with no bound, because the specification gives it
no limit.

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

The p1db bench steps the input power of a single 2.7 GHz tone by 2 dB over
8 powers and prints the input 1 dB compression point. The eight powers must
span the compression point, because a point outside them would be an
extrapolation.

The iip3 bench applies two tones at 2.65 and 2.75 GHz of -40 dBm each,
discards the first 5 ns and takes the third-order products from the following
20 ns window.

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
