Bias choice
===========

``lawvce choose`` reads build/lawvce/noise_parameters.csv and picks the bias
of the input device in three steps: the current density, the lowest safe VCE
at that density and the emitter count. A second simulation then confirms Ropt
at the chosen count. Each step writes one table under build/lawvce/, with one
row per candidate, the figures that decided it and a ``reason`` column.
Every table is made before the first one is written, so a step that fails
writes none of them. A figure compared against a limit is allowed 1e-9 in the
unit of the limit, so a decimal input exactly on a limit is not decided by
rounding.

Current density
---------------

For each swept density, the noise measure M at vce_reference is taken at its
worst frequency of the band. The density of least worst-case M is chosen
among those that pass two limits:

* Headroom. vbe_cold_wcs, plus the drop of the base current across
  RB = 5 kohm at the stage current, plus 15 mV for the bias pass device in
  triode, must stay under the low end of vdd_range (0.855 V).
* Model range. VBE at the density must be at least model_vbe_min (0.65 V).

A density with a band point that is not ``ok`` fails as well, with the status
as its reason. On equal M the lower density is taken. The stage current does
not filter densities, because it limits the emitter count instead.

.. list-table:: current_density.csv
   :header-rows: 1
   :widths: 20 80

   * - column
     - meaning
   * - J
     - collector current density in mA/um2
   * - M_worst
     - greatest M over the band frequencies at vce_reference
   * - f_worst
     - frequency of M_worst in Hz
   * - VBE
     - base-emitter voltage at vce_reference, typical corner, 27 degrees C
   * - vbe_cold_wcs
     - VBE at 0 degrees C with hbt_wcs
   * - rb_drop
     - IB / IC times stage_current times 5 kohm, in V
   * - headroom, model_range
     - ``pass`` or ``fail``
   * - chosen
     - ``yes`` for the one density taken
   * - reason
     - the limits that failed, or why a passing density was not taken

VCE floor
---------

At the chosen density, VCE steps down the grid from vce_reference. A point is
good when, at every band frequency, Fmin has risen by no more than fmin_band
(0.10 dB) and the associated gain Ga has fallen by no more than gain_band
(0.50 dB) against their values at vce_reference. A change exactly on a band
is good. The search ends at the first bad point, and a good point below it
does not count.

The floor is found by linear interpolation between the last good and the
first bad grid point, for each frequency and each figure that leaves its band
there, and the highest of these crossings is taken. A first bad point that
failed on status has nothing to interpolate, so the floor is the last good
VCE. When no point is bad, the floor is the least grid VCE.

The bias VCE is the floor plus vce_margin (0.05 V), and never less than
model_vce_min (0.40 V), below which the kit's VBIC card was not fitted. The
rule and its margin follow the paper on SiGe HBT noise at low
collector-emitter voltage. Section III.D finds the terminal characteristics
unchanged down to 100 to 200 mV in low injection, with a higher VCE needed as
the density rises. Section IV.C finds the noise parameters and associated
gain stable while the device stays forward-active, and all of them degrading
in saturation, so the operating point is set a little above the threshold of
saturation.

.. list-table:: vce_floor.csv
   :header-rows: 1
   :widths: 25 75

   * - column
     - meaning
   * - kind
     - ``point`` for a grid VCE, then one summary row each for
       ``first_bad``, ``floor``, ``floor_margin``, ``model_vce_min`` and
       ``bias``
   * - VCE
     - the grid voltage, or the value of the summary row, in V
   * - Fmin_dB_<f>, Ga_dB_<f>
     - Fmin and Ga at band frequency f (for example Fmin_dB_2.7GHz)
   * - dFmin_dB_<f>, dGa_dB_<f>
     - change against vce_reference, in dB
   * - good
     - ``yes`` when the point lies inside both bands at every frequency
   * - set_by
     - on the bias row, ``floor_margin`` or ``model_vce_min``
   * - reason
     - what took the point out of the bands, or how the summary value was
       found. A point below the first bad VCE is marked as such

Emitter count
-------------

Yopt scales with the number of emitters at a fixed density, while Fmin does
not. The count is matched at the design frequency, the band frequency nearest
the middle of the band (the lower one on a tie), which is 2.7 GHz for the
default target.

With Ropt of the swept cell taken as Gopt / (Gopt^2 + Bopt^2), N50 is the
count that brings Ropt nearest to ropt_target (50 ohm) on a logarithmic
scale, the smaller count on a tie. N_budget is the largest count whose
collector current N J Ae fits stage_current, with Ae = 0.063 um2 per emitter.
The chosen count is the smaller of the two. At the chosen count N, Yopt is
scaled by N / Nx and Rn by Nx / N, where Nx = 4 is the swept cell. The noise
figure in a 50 ohm source is then ``Fmin + (Rn / Gs) |Ys - Yopt|^2``.

The count is built from repeated npn13G2 instances of at most Nx = 10,
because the model accepts Nx from 1 to 10 (17 emitters are 10 + 7). No
``m=`` is used, because ngspice can drop it silently on a subcircuit.

Second simulation
-----------------

The chosen count is simulated as it will be built. A netlist
build/lawvce/runs/confirm/npn_confirm.spice is written with a subcircuit
npn_cell (pins c b e sub) that holds one npn13G2 instance for each entry of
``instances``, in the same instance form as the schematic netlist
(``XQ1 c b e sub npn13G2 Nx=10``). The subcircuit keeps the name npn_cell
because the sweep deck instantiates that name. It is run on the sweep's own
bench at vce_reference and the design frequency, with the target current
N J Ae, in the same folder.

Ropt_sim from this run must lie within 5 % of the scaled Ropt, in either
direction, with exactly 5 % passing. ``lawvce choose`` fails and writes no
table when the deviation is larger, when ngspice fails or stops early, when
its output cannot be parsed, or when the run gives invalid noise parameters.

.. list-table:: emitter_count.csv
   :header-rows: 1
   :widths: 20 80

   * - column
     - meaning
   * - J
     - chosen density in mA/um2
   * - f_design
     - design frequency in Hz
   * - N50
     - count that brings Ropt nearest to ropt_target
   * - I_N50
     - collector current that N50 would take, in A
   * - N_budget
     - largest count within stage_current
   * - N_chosen
     - the smaller of N50 and N_budget
   * - budget_binds
     - ``yes`` when N_budget is under N50
   * - Ropt, Xopt
     - optimum source impedance at N_chosen, scaled from the swept cell, in
       ohm
   * - NF50_dB
     - predicted noise figure at N_chosen in a 50 ohm source
   * - instances
     - Nx of each repeated npn13G2 instance
   * - Ropt_sim
     - Ropt from the second simulation, in ohm
   * - ropt_deviation
     - Ropt_sim / Ropt - 1
   * - reason
     - whether the budget set the count

.. list-table:: bias_point.csv
   :header-rows: 1
   :widths: 20 80

   * - column
     - meaning
   * - J
     - chosen density in mA/um2
   * - VCE
     - bias VCE in V
   * - N
     - emitter count
   * - IC
     - collector current N J Ae, in A
   * - VBE
     - VBE at the chosen density and vce_reference, in V
   * - instances
     - Nx of each repeated npn13G2 instance
   * - reason
     - what set the density and the VCE

Bias point of the default target
--------------------------------

The figures below come from ``make sweep choose`` on
targets/lna_1g8_3g6.tcl, typical corner, 27 degrees C.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - figure
     - value
   * - J
     - 0.792447 mA/um2, least M_worst (0.0629 at 3.6 GHz) of the 13
       densities that pass
   * - densities that fail
     - 2.70585, 3.67821 and 5 mA/um2, all on headroom
   * - VBE, vbe_cold_wcs
     - 0.7702 V, 0.8056 V
   * - first bad VCE
     - 0.475 V (Ga falls 0.524 dB at 1.8 GHz)
   * - floor
     - 0.4875 V, where Ga at 1.8 GHz crosses gain_band
   * - bias VCE
     - 0.5375 V, set by floor_margin
   * - N50, I_N50
     - 156, 7.79 mA
   * - N_budget, N_chosen
     - 17, 17 (instances 10 and 7)
   * - IC
     - 0.849 mA
   * - Ropt, Xopt at 17 emitters
     - 458.5 ohm, 493.3 ohm
   * - Ropt_sim, ropt_deviation
     - 465.5 ohm, +1.52 %
   * - Fmin at 2.7 GHz
     - 0.242 dB
   * - NF50_dB
     - 1.914 dB

In this model Fmin barely moves as VCE falls. Down to 0.1 V it rises by at
most 0.023 dB (at 3.6 GHz), well inside the 0.10 dB band. Ga falls steadily
from the first step below 0.9 V and uses up the 0.50 dB band between 0.5 and
0.475 V, and it is 2.46 to 3.22 dB down at 0.1 V. The gain band therefore
sets the floor. The floor lies above model_vce_min, and the bias VCE is the
floor plus the margin.

Cost of the budget
------------------

From the same run of ``make sweep choose``, the stage current of 0.85 mA
allows 17 emitters at the chosen density, against 156 for Ropt = 50 ohm. At
17 emitters Zopt is 458.5 + j493.3 ohm, far from 50 ohm, and the predicted
noise figure of the device in a 50 ohm source is 1.914 dB at 2.7 GHz against
Fmin of 0.242 dB, so the mismatch costs 1.67 dB. Reaching Ropt = 50 ohm at
this density would take 7.79 mA in the input device, 9.2 times stage_current.

Plots
-----

``make plots`` reads current_density.csv and vce_floor.csv and writes two
PNG images, with the data and gnuplot scripts that made them::

   build/lawvce/plots/noise_measure.png
   build/lawvce/plots/noise_measure.dat
   build/lawvce/plots/noise_measure.gp
   build/lawvce/plots/vce_floor.png
   build/lawvce/plots/vce_floor.dat
   build/lawvce/plots/vce_floor.gp

noise_measure.png shows M_worst against J on a logarithmic axis. Densities
that pass both limits, fail headroom and fail the model range have their own
markers, and the chosen density is boxed and marked by a dashed line. A
density whose M_worst is empty (a band point not ``ok``) cannot be drawn and
is left out.

vce_floor.png shows Fmin (upper panel) and Ga (lower panel) against VCE at the
chosen density, one curve for each band frequency. A dashed line of the same
colour marks each band limit, the reference value plus fmin_band or minus
gain_band. Vertical lines mark the floor (dashed) and the bias VCE (solid).

The pngcairo terminal is used where gnuplot has it, otherwise png. The
command fails when a table is missing or garbled, when gnuplot cannot be run,
exits with an error or prints anything (gnuplot only warns about an empty
data set), or when the image is missing or not a PNG file. The images are not
committed.
