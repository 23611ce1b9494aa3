Noise-parameter extraction
==========================

``lawvce sweep`` characterises the cell npn_cell, one npn13G2 with Nx = 4,
over the current density and VCE grid of the target, and writes
build/lawvce/noise_parameters.csv with one row per density, VCE and band
frequency. The noise parameters come from four ``.noise`` runs per point and
the relations of the Appendix of Performance Analysis of Transimpedance
Amplifiers in Various Technologies, (A.1) to (A.3). The method follows the
paper on SiGe HBT noise at low collector-emitter voltage, Sections III.A and
III.B.

Bench
-----

The deck is benches/npn_noise.sp, filled in once per density. Current density
is the collector current at VCE = vce_reference divided by the drawn emitter
area, 0.063 um2 per emitter (0.07 um by 0.90 um), so 4 emitters at 1 mA/um2
carry 0.252 mA.

The cell is biased through ideal tees. A 1 H inductor from each terminal's
bias source to ground carries the DC, and the bias sources float in the signal
path instead of sitting behind a 1 F coupling capacitor. At 2.7 GHz such a
capacitor stamps about 1e10 S beside the device's mS, which cost 1 % of the
open-termination density in double precision. The 1 H feed still shunts the
open termination at low frequency, so the solve for Sv and Si models the feed
exactly (it matters below about 100 MHz, where the 10 MHz hand check runs).
These ideal elements belong to the characterisation bench only.

At each density VBE is found at vce_reference by a secant search on the
collector current, at most 40 steps, to a relative error of 1e-4, with each
step limited to 0.1 V. VBE is then held while VCE steps down the grid, as in
the paper's terminal measurements. One ngspice process runs each density in
its own folder under build/lawvce/runs/, single-threaded, with the kit's
.spiceinit beside the deck, and at most ``LAWVCE_JOBS`` processes run at once
(default ``nproc``). Each density also gets one operating point at 0 degrees C
with hbt_wcs at vce_reference, which gives the column vbe_cold_wcs.

Terminations
------------

Four noiseless source terminations (``noisy=0``) give the four real noise
parameters at each point and frequency. ngspice prints the input-referred
density of each run.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - run
     - Zs
     - density referred to the source
   * - short
     - 1 mohm
     - ``Sv + Si |Zs|^2 - 2 Re(C Zs)``, nearly Sv
   * - open
     - 1 Gohm
     - nearly ``Si |Zs|^2``
   * - resistive
     - R0 = 50 ohm
     - Sv + Si R0^2 - 2 R0 Re(C)
   * - reactive
     - jX0, X0 = 50 ohm at each frequency
     - Sv + Si X0^2 + 2 X0 Im(C)

C = conj(en) in is the cross spectrum. Sv and Si are solved from all four runs
with the real series resistance of the short and reactive terminations and the
feed inductance included. Re(C) and Im(C) then follow from the resistive and
reactive runs. The Y parameters come from two ``.ac`` runs at the same point,
one driven at the base and one at the collector, solved exactly for the
terminal currents and voltages, so they do not depend on the terminations.
This takes the place of a separate ``.sp`` run.

Relations
---------

The sign convention is ``F(Ys) = 1 + |in - en Ys|^2 / (4 k T0 Gs)``, with
T0 = 290 K.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - relation
   * - Rn, Gn
     - Sv / (4 k T0), Si / (4 k T0)
   * - Ycor = Gcor + jBcor
     - C / Sv
   * - Bopt
     - Bcor
   * - Gopt
     - sqrt(Gn / Rn - Bcor^2)
   * - Fmin
     - 1 + 2 Rn (Gopt - Gcor)
   * - Ga at Yopt
     - ``|y21|^2 Gopt / (|y11 + Yopt|^2 Re(y22 - y12 y21 / (y11 + Yopt)))``
   * - M
     - (Fmin - 1) / (1 - 1 / Ga)

Statuses
--------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - status
     - meaning
   * - ok
     - every figure of the row is written
   * - no_bias
     - the secant search did not converge, stalled, or found IC <= 0
   * - sim_error
     - ngspice failed, printed a line that cannot be parsed, or left out a
       value
   * - invalid
     - Gn/Rn < Bcor^2, Fmin < 1, or Ga <= 1 at Yopt, with the reason

A row that is not ok leaves Rn to M empty, including an invalid row whose
relations got part of the way, and keeps VBE, IC and IB wherever its
operating point was found. The flag ``outside_model`` marks a
point with VCE under model_vce_min (0.40 V) or VBE under model_vbe_min
(0.65 V), where the kit's VBIC card was not fitted. ``lawvce sweep`` exits
non-zero when any density's run failed outright, after writing the rows it
has.

Checks
------

The checks run at the check point: 1 mA/um2, VCE = 0.9 V and 2.7 GHz, on the
typical corner. ``make check-noise`` runs the first four and fails when any
bound is missed, and ``make check-yopt`` runs the Yopt check alone.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - check
     - method
     - bound
   * - direct NF
     - F from the noise parameters against ngspice's own noise figure with a
       noisy source at Zopt, conj(Zopt) and 50 ohm, at 27 and 70 degrees C
       (benches/npn_direct_nf.sp)
     - 0.2 dB at the worst of the six
   * - Yopt
     - direct NF at Yopt against Yopt with G and B each moved by 10 %
     - no neighbour lower by more than 0.01 dB, and Bopt < 0
   * - hand
     - Rn against rbx + rbi + re + 1/(2 gm) from the model card at Nx = 4.
       Fmin - 1 extracted at 10 MHz against 1/beta + sqrt((1 + 2 gm rb)/beta)
     - factor 1.3 on each
   * - scaling
     - two cells in parallel against one
     - Yopt within 2 %, Rn within 2 % of half

The source resistor of a direct-NF run is held at 290 K with
``dtemp = 16.85 - T``, where T is the circuit temperature in degrees C.
ngspice 45 gives a resistor with ``temp=16.85`` the noise of about
temp + 300 K, which is far too high, and ``dtemp`` written as an expression of
``temper`` evaluates to zero, so neither holds the source at 290 K.

At 10 MHz the cell's output conductance is negative in the model (self-heating
of the VBIC card), so Ga at Yopt is not defined there. The hand check takes
Fmin from such a point and uses no gain.

The planted fault tests/faults/bcor_sign.patch flips the sign of Bcor in
lawvce/noise.tcl. The [[fault]] entry bcor_sign of signoff/lna.toml runs
``make check-yopt`` on the patched copy, which then finds a neighbour of the
reported Yopt 0.030 dB quieter and a positive Bopt of 0.248 mS (the fault's
log of ``signoff run signoff/lna.toml``).

Figures at the check point
--------------------------

Typical corner, 27 degrees C. The figures of the checks, from
direct_nf_error_db on, are printed by ``make check-noise``. The noise
parameters of the point are those that the checks extract, and this command
prints them from the project's root::

   printf '%s\n' 'source lawvce/lawvce.tcl' \
       'set t [::lawvce::target::read targets/lna_1g8_3g6.tcl]' \
       'puts [::lawvce::checks::extract $t 1.0 0.9 2.7e9 [::lawvce::checks::options $t build] build/lawvce/checks/point]' \
       | PDK=ihp-sg13g2 tclsh

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - figure
     - value
   * - VBE
     - 0.7767 V
   * - IC, IB
     - 252.0 uA, 0.316 uA
   * - Rn
     - 101.96 ohm
   * - Gn
     - 14.14 uS
   * - Gcor, Bcor
     - -8.94 uS, -248.2 uS
   * - Gopt, Bopt
     - 277.7 uS, -248.2 uS
   * - Zopt
     - 2002 + j1790 ohm
   * - Fmin
     - 0.247 dB
   * - Ga at Yopt
     - 22.56 dB
   * - M
     - 0.0588
   * - direct_nf_error_db
     - 0.0033 (27 degrees C), 0.0027 (70 degrees C)
   * - yopt_margin_db
     - 0.0009
   * - rn_ratio, fmin_ratio
     - 1.155, 1.182
   * - scaling deviation of Yopt, of Rn
     - 1e-5 %, 2e-12 %

Extracted cell
--------------

``signoff extract signoff/lna.toml npn_cell`` writes
build/extracted/npn_cell.spice, which adds the wiring capacitances of the
layout. Every pin of npn_cell is placed on the npn13G2 PCell's own metal
(c and b on its Metal1 strips, e on its Metal2), and no wire is drawn.
Magic then finds 0.99 fF from the base and 1.08 fF from the collector to the
grounded emitter and substrate, and 0.07 fF from base to collector.
``make check-extracted`` runs the check point on both netlists at each band
frequency and judges the change at 2.7 GHz, the frequency at which the
emitter count reads Ropt. It fails when a change is past its bound, when a
netlist is missing and when a run fails.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - change from schematic to extracted cell
     - bound, either way
   * - Fmin
     - 0.01 dB
   * - Ropt, relative
     - 5 %

Wiring capacitance is lossless, so it moves Yopt and leaves Fmin where it is.
Fmin rises only with loss in the base or emitter path, by about 0.002 dB an
ohm at the check point (a 10 ohm resistor in series with the base of a copy
of the cell netlist raises Fmin by 0.021 dB, run with
``::lawvce::checks::extract`` at the check point). The pins of one cell add
well under an ohm of metal, because Metal1 is 110 mohm a square in the kit's
Magic extraction rules. A change past 0.01 dB therefore means loss or a device
that does not belong to the cell. In the LNA such loss sits in series with the
50 ohm source, where each ohm adds about 0.02 to the noise factor.

Capacitance at the base shifts Bopt by its susceptance and lowers Ropt, by
about 6 % a femtofarad at the check point (2 abs(Bopt) omega C / abs(Yopt)^2
with the figures above). The emitter count and the figures of
emitter_count.csv are scaled from the schematic cell's Ropt, and the second
simulation of ``lawvce choose`` holds that scaling to 5 %. The extracted cell
is held to the same 5 %, so that the count is chosen for the Ropt of a device
as it is laid out. In the LNA, wiring capacitance at the base of Q1 adds to
the input susceptance, on which S11 depends.

A failing item that tests/misses lists (check-extracted:fmin or
check-extracted:ropt) is printed with its FAIL line and as a known miss, and
does not fail the check. A listed item that passes, or a listed name that is
not an item of the check, fails it, and so does a misses line without a
reason or a name listed twice. tests/all.tcl reads the same file with the same reader.

The figures below were made by ``make check-extracted``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - f
     - Fmin, schematic
     - change of Fmin
     - Ropt, schematic
     - change of Ropt
   * - 1.8 GHz
     - 0.2336 dB
     - under 0.0001 dB
     - 2727 ohm
     - -4.1 %
   * - 2.7 GHz
     - 0.2467 dB
     - under 0.0001 dB
     - 2002 ohm
     - -6.2 %
   * - 3.6 GHz
     - 0.2638 dB
     - under 0.0001 dB
     - 1502 ohm
     - -7.6 %

The Ropt bound is not met, and check-extracted:ropt stands in tests/misses.
The 0.99 fF at the base is what Magic finds on the PCell's own shapes, with
no wire drawn, and accounts for the fall at 6 % a femtofarad. The layouts in
the table below were tried. Each is remade by checking out its commit and
running ``make layout``, ``signoff run signoff/lna.toml --only drc,lvs,pex``
(which passes drc, lvs and pex for every one, and gives the wiring figure
npn_cell.wiring_fF) and ``make check-extracted``. The base figure is the sum
of the base-to-emitter and base-to-substrate capacitances in
build/extracted/npn_cell.spice.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - layout
     - commit
     - wiring
     - base
     - change of Ropt at 2.7 GHz
     - change of Fmin
   * - 0.7 um by 5 um Metal1 wires from the base and collector strips to
       their pins, a 4 um Metal2 wire from the emitter
     - e41a60c
     - 4.27 fF
     - 1.47 fF
     - -8.96 %
     - -0.00001 dB
   * - base pin on the device's base strip, base wire removed, collector and
       emitter wires kept
     - 7a5abca
     - 3.80 fF
     - 0.99 fF
     - -6.22 %
     - -0.00001 dB
   * - every pin on the device's own metal, no wire (the layout as built)
     - b335528
     - 2.99 fF
     - 0.99 fF
     - -6.22 %
     - -0.00001 dB

Removing the base wire took 0.48 fF from the base, and the collector and
emitter wires add under 0.001 fF to it. No further layout was tried, because with
every pin on the device's own metal nothing is left on the base but the
PCell's own shapes. Fmin does not move in any of them, as the capacitance is
lossless.

Speed
-----

The default target sweeps 16 densities by 33 voltages by 3 frequencies, with
four ``.noise`` and two ``.ac`` runs per frequency, plus 16 cold operating
points. Both runs below were made on this machine, pinned to two cores with
``taskset -c 2,3``, with ``LAWVCE_JOBS=2``.

.. list-table::
   :header-rows: 1
   :widths: 50 20 15

   * - command
     - processes
     - elapsed
   * - ``/usr/bin/time tclsh bin/lawvce sweep targets/lna_1g8_3g6.tcl``
     - 32
     - 3.77 s
   * - ``/usr/bin/time tclsh benches/sweep_per_point.tcl targets/lna_1g8_3g6.tcl /tmp/per_point``
     - 528
     - 10.25 s

The second run leaves out the 16 cold operating points. One process per
density is 2.7 times faster than one per bias point, because
each process loads the kit's models once and finds its bias once.
