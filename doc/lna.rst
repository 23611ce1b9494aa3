LNA proof block
===============

The proof block of lawvce is a two-stage resistive-feedback LNA for 1.8 to
3.6 GHz from a 0.9 V supply, with no inductor. Both stages are common-emitter
npn13G2 stages with shunt feedback through an rppd resistor and a cap_cmim
that blocks DC, so each collector can sit below its base. The bias is a CMOS
beta multiplier whose current reaches a replica npn13G2 through a mirror of
binary-weighted legs, switched by the trim inputs and set at test. Every size
comes from views/sizing.csv and views/trim.csv, which ``make size-search``
writes and ``make size`` confirms, and ``lawvce schematic-lna`` turns the
sizing table into build/xschem/lna.sch, lna.sym and build/netlist/lna.spice.
The block holds kit devices only.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - rfin
     - input
     - RF input, 50 ohm, AC-coupled through CIN
   * - rfout
     - output
     - RF output, 50 ohm, AC-coupled through COUT
   * - vdd
     - supply
     - 0.9 V (0.855 to 0.945 V). The block has no supply decoupling of its
       own, and the rows hold only with vdd decoupled at the block.
   * - vss
     - supply
     - ground and substrate. The rows hold only with vss joined to the
       ground of both RF ports without series inductance.
   * - trim[6] to trim[0]
     - input
     - trim code, CMOS levels, held static; a set bit raises the current

The benches drive vdd from an ideal source and use vss as the ground of both
RF ports.

Circuit
-------

Q1 (17 emitters as Nx = 10 and Nx = 7) is the input device, with the emitter
count that ``lawvce choose`` gives for the density of least noise measure.
Its collector load is RL1 in parallel with a PMOS bleed (MBL) that carries
part of the stage current, so RL1 can be larger than the headroom alone
would allow while VCE1 stays above the VCE floor. MBL is short (0.15 um) so
that it stays near saturation with the 0.2 to 0.3 V left across it. Its gate
is biased through RG1 and AC-coupled to b1 through CG1, so the bleed adds its
own transconductance to that of Q1 at no extra current. RF1 and CF1 feed
back from c1 to b1.

C12 couples c1 to Q2 (14 emitters as Nx = 10 and Nx = 4), whose load RL2
sets S22 and whose feedback RF2 and CF2 set the stage gain. COUT couples c2
to rfout.

Bias and trim
-------------

An rppd resistor (RREF) sets the current of a CMOS beta multiplier (MN1, MN2
with K = 8, MP1, MP2), with a start-up leg (MS1 to MS3). Its current follows
absolute temperature, so gm stays nearly constant over temperature. The
mirror from pg into the replica's collector rc1 holds MR0 (63 base units,
always on) and seven legs MT0 to MT6 of 1 to 64 units. Each leg has a PMOS
switch (MW0 to MW6) whose gate is driven by an inverter from its trim bit. A
unit leg is 2 um by 4 um, a twentieth of the W/L of MP1, so the gate area on
pg stays small against the reference current and the supply current settles
after a supply step. Legs of 10 um by 2 um with a reference of about 0.8 uA
took 4.9 us to settle at slow_cold in ``signoff run signoff/lna.toml`` on
the winner of commit 8d9fad5 (views/sizing.csv and views/trim.csv there).

The replica QR1 (one emitter) sits at the density of both stages. Its
collector drives the inverting NMOS MI1 into the diode MD1, whose voltage
steers the PMOS pass device MP1P in triode from vdd to pb1. RB1 (5 kohm)
feeds b1 from pb1 and RR1 (17 times RB1) feeds the replica's base from the
same node, so both carry the same IB RB drop. Q2 is fed from pb1 through
RB2 = RB1 x 17 / 14. CD1 decouples pb1 and CC1 sets the dominant pole of
the replica loop.

The bleed is derived from the replica side. QB, one npn13G2 emitter fed from
pb1 through RBB (17 times RB1), sits at the density of Q1, and its collector
current drives the diode MBD that MBL mirrors. The bleed therefore follows
Q1 over the trim and the corners, while a bleed taken from the trimmed
reference would move the replica's area error into the current of RL1.

The block is trimmed at test. With the block at 27 degrees C and 0.9 V, a
successive approximation from the most significant bit, one operating point
a bit, keeps the largest code whose supply current does not exceed the
target. Every bench applies the same search (lawvce/trim.tcl), holds the
code and then runs at the temperature and supply of its corner. A run whose
trimmed current is above the target or more than 2 % under it is void.

.. list-table:: trim (views/trim.csv, ``make size-search``)
   :header-rows: 1
   :widths: 40 60

   * - figure
     - value
   * - bits
     - 7
   * - target at 27 degrees C and 0.9 V
     - 1.720 mA
   * - base units, unit current
     - 63, 0.406 uA
   * - RREF
     - 11.8 kohm
   * - step at typical, slow_hot, fast_hot
     - 13.5, 12.9, 18.3 uA of supply current (``make trim-sweep``)
   * - least step between neighbouring codes
     - 0.977, 0.968, 0.984 LSB at typical, slow_hot, fast_hot (``make trim-sweep``)

The target is 2 mA over the largest slope idd(70)/idd(27) after the trim
that ``make size-search`` found at the corners and over 30 samples at each
of fast_hot and slow_hot on seeds 101 to 130, rounded down to 5 uA. The
largest slope, 1.1625, is that of a sample at slow_hot
(views/sizing_samples.csv), against 1.1426 at fast_hot. The range runs of the
search simulate every corner with the replica at 0.6 and at 1.4 of its area
(four sigma of the kit's area factor), and the base units and RREF are set
so that the lowest code any corner needs is at least 0 with a step of at
most 2 % of the target, and the highest at most 127.

Devices
-------

The full table, with the rule behind every size, is views/sizing.csv. The
sizes that the search chose are below.

.. list-table:: search variables of the winner (views/sizing.csv)
   :header-rows: 1
   :widths: 30 20 50

   * - variable
     - value
     - step of the search
   * - RF1
     - 1025 ohm
     - 25 ohm
   * - RL1
     - 750 ohm
     - 25 ohm
   * - MBL width (MBD 2.14 um)
     - 31 um
     - 1 um
   * - Q2 emitters
     - 14
     - 1
   * - RL2
     - 115 ohm
     - 5 ohm

RF2 is 8780 ohm, CIN and COUT 10 pF, C12 5 pF, CF1 and CF2 3 pF, CG1, CD1
and CC1 2 pF. The rppd lengths follow the kit's value at b = 0,
R = 70e-6 / w + 260 l / (w + 6 nm), and the cap_cmim sides follow
1.5 fF/um2. Lengths and sides are put on the 5 nm layout grid, so the
netlist holds what the layout draws. CIN and COUT are two plates of 5 pF
each, because one plate of 10 pF exceeds the kit's largest MIM device
(MIM.g, 5625 um2).

Sizing
------

``make size-search`` climbs from a fixed start over RF1, RL1, the bleed
width, the emitter count of Q2 and RL2, one step in each variable at a time,
at typical, slow_hot, slow_cold and fast_hot with the trim applied, at most
300 attempts. Q2 sits at the replica density, so its emitter count also sets
the split of the current between the stages. It keeps the attempt with the
largest least margin over the s21, s11, nf and s22 rows among those that
hold these constraints:

* VCE1 at slow_hot at least the bias point's VCE (0.5375 V) plus 0.06 V,
  which is at least twice the spread of VCE1 over 30 samples at slow_hot
  (26.0 mV in views/sizing_samples.csv);
* s21, nf and s22 met at every corner with 0.05 dB to spare, because the
  specification's pending list holds no schematic item of theirs, and a
  winner of an earlier search that met S21 to the last digit (16.000 dB at
  fast_hot, commit 57fa790) read 15.99997 dB in ``signoff run``;
* S21 at slow_hot at least 0.5 dB and NF at slow_hot at least 0.18 dB
  inside their limits, so that the own mismatch rows at slow_hot hold over
  their 30 samples (the worst samples of ``signoff run`` lay 0.47 and
  0.46 dB of S21 and 0.13 and 0.12 dB of NF off the nominal on the winners
  of commits 9e339aa and 57fa790);
* mu at least 1 and the supply current at 0.9 V and 70 degrees C within the
  idd row.

``make size-search`` made 156 attempts at commit b38f921
(views/sizing_attempts.csv). No attempt holds every constraint. The one
kept meets every row constraint and is 41 mV short of the VCE1 constraint
(0.5562 V against 0.5975 V), so VCE1 at slow_hot is 19 mV over the floor
and the samples at slow_hot reach down to 0.494 V. The own mismatch rows
at slow_hot judge what that costs. Its least margin is -1.00 dB, from s11
at slow_hot. The S21 and NF constraints are what hold VCE1 down: each of
the 38 attempts with more headroom in views/sizing_attempts.csv misses one
of them, and the search keeps the least summed shortfall.
``make size``, which ``make`` runs in CI, simulates the committed winner and
its ten neighbours one step away again and fails when a neighbour would be
kept over it.

Q1 is built at the density that the trim sets, not at the chosen 0.792
mA/um2. IC1 is 0.868 mA at typical (0.81 mA/um2), and 0.970 mA at slow_hot,
where the current has risen with temperature.

Operating point
---------------

Made by ``make lna-report`` (build/lawvce/lna_operating_point.csv) at commit
b38f921, at the VDD of each corner after the trim at test.

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 10 10 10 10 10 10

   * - corner
     - code
     - IC1 (mA)
     - IC2 (mA)
     - bleed (mA)
     - idd (mA)
     - VCE1 (V)
     - VCE2 (V)
     - VBE1 (V)
   * - typical
     - 62
     - 0.868
     - 0.718
     - 0.554
     - 1.714
     - 0.665
     - 0.818
     - 0.771
   * - slow_hot
     - 87
     - 0.970
     - 0.802
     - 0.608
     - 1.912
     - 0.556
     - 0.755
     - 0.739
   * - fast_cold
     - 41
     - 0.818
     - 0.676
     - 0.513
     - 1.618
     - 0.739
     - 0.874
     - 0.791
   * - slow_cold
     - 87
     - 0.773
     - 0.639
     - 0.479
     - 1.524
     - 0.615
     - 0.775
     - 0.803
   * - fast_hot
     - 41
     - 0.962
     - 0.795
     - 0.621
     - 1.902
     - 0.624
     - 0.771
     - 0.721

The stage currents follow temperature and not the process corner, which is
what the trim is for.

Rows at the corners
-------------------

From ``signoff run signoff/lna.toml`` on the schematic (spec/table.md) at
commit b38f921, with the trim applied in every bench.

.. list-table::
   :header-rows: 1
   :widths: 24 18 18 16 24

   * - row
     - worst
     - at
     - limit
     - result
   * - s21
     - 16.08 dB
     - fast_hot
     - >= 16 dB
     - met
   * - nf
     - 3.28 dB
     - slow_hot
     - <= 3.5 dB
     - met
   * - s11
     - -9.00 dB
     - slow_hot
     - <= -10 dB
     - missed at every corner
   * - s22
     - -8.38 dB
     - slow_hot
     - <= -8 dB
     - met
   * - idd (0.9 V)
     - 1.966 mA
     - slow_hot
     - <= 2 mA
     - met
   * - stability
     - 1.27
     - fast_cold
     - >= 1
     - met
   * - startup
     - 1.39 mA
     - slow_cold
     - >= 0.5 mA
     - met
   * - settle
     - 0.98 us
     - slow_cold
     - <= 2 us
     - met
   * - gain_at_075 (stretch)
     - 39.2 dB
     - slow_cold
     - <= 1 dB
     - missed

The reference and the replica loop stop regulating at 0.75 V, so the
stretch row gain_at_075 misses at every corner.

Mismatch
--------

``signoff run signoff/lna.toml`` at commit b38f921 runs 30 fixed seeds on the
schematic with the trim applied in every sample. After extraction the three
S21 rows and nf_mismatch_slow_hot miss (Layout, Rows after extraction). The
NF of the mismatch samples also misses the limit at fast_hot after
extraction, and no row of the specification runs it there, so the sign-off
does not report it.

.. list-table::
   :header-rows: 1
   :widths: 26 14 24 14 22

   * - row
     - corner
     - worst of the 30 samples
     - limit
     - result
   * - s21_mismatch
     - typical
     - 16.42 dB
     - >= 16 dB
     - met
   * - idd_mismatch
     - typical
     - 1.719 mA
     - <= 2 mA
     - met
   * - idd_mismatch_hot
     - fast_hot
     - 1.960 mA
     - <= 2 mA
     - met
   * - s21_mismatch_slow
     - slow_cold
     - 16.32 dB
     - >= 16 dB
     - met
   * - s21_mismatch_slow_hot
     - slow_hot
     - 16.05 dB
     - >= 16 dB
     - met
   * - nf_mismatch_slow_hot
     - slow_hot
     - 3.40 dB
     - <= 3.5 dB
     - met

``make trim-spread`` runs 300 samples at fast_hot and 0.9 V on seeds other
than those of the rows (``--seed 1000``), outside CI, and
``lawvce trim-spread`` summarises them in build/lawvce/trim_spread.csv. At
commit b38f921 the codes ran from 14 to 71 of 127, so no sample pinned at an
end of the range, no sample was voided, and the greatest supply current was
1.959 mA.

The 30 samples at slow_hot that the search also runs
(views/sizing_samples.csv) reach 1.994 mA at 0.9 V and 70 degrees C. Their
steepest slope, 1.1625, sets the target. No row of the specification runs
the supply current at slow_hot with mismatch, so ``signoff run`` does not
see these samples.

Crossings
---------

The five corners pair slow passives with slow transistors and fast passives
with fast transistors. signoff/crossings.toml includes signoff/lna.toml and
adds each crossing of passives against transistors as a corner of its own
(passives_slow_0, _27, _70 and passives_fast_0, _27, _70, at 0.855 V).
``make crossings`` runs them outside CI through ``signoff sim
signoff/crossings.toml BENCH``, on the extracted block once lna has a
layout (Layout, Crossings after extraction). On the schematic, at commit
b38f921 and with ``--schematic``, s21 missed at the three passives_fast
corners (15.07 dB at passives_fast_70), s11 at all six (-9.00 dB at
passives_fast_27) and nf at passives_fast_70 (3.53 dB), while idd, s22,
stability, startup and settle held.

Noise contributions
-------------------

Made by ``make lna-report`` at commit b38f921 (build/lawvce/lna_noise_shares.csv): the share of
each group in the output noise power integrated over the band, with a
noiseless 50 ohm source and load.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - group
     - typical (%)
     - slow_hot (%)
   * - Q1
     - 59.0
     - 61.6
   * - bleed (MBL, RG1, QB, MBD, RBB)
     - 17.3
     - 16.8
   * - RF1
     - 15.9
     - 14.2
   * - stage 2 (Q2, RL2, RF2, RB2)
     - 5.2
     - 5.1
   * - RL1
     - 3.4
     - 3.2
   * - RB1
     - 1.2
     - 1.1
   * - trim and bias
     - under 0.05
     - under 0.05

ngspice integrates each device on its own, so the shares add to about 102 %.

Input admittance
----------------

Made by ``make lna-report`` at commit b38f921
(build/lawvce/lna_input_admittance.csv): the admittance into b1 at 3.6 GHz
split by element, against the total from an ``sp`` run without CIN. The
split misses the total by 0.12 %.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - element
     - typical (mS)
     - slow_hot (mS)
   * - Q1
     - 3.48 + j5.05
     - 4.23 + j5.16
   * - bleed through CG1
     - 1.65 + j2.58
     - 1.58 + j2.18
   * - RF1 and CF1
     - 5.24 - j4.51
     - 4.13 - j4.37
   * - RB1
     - 0.20
     - 0.19
   * - total
     - 10.57 + j3.12
     - 10.13 + j2.98
   * - stage-1 gain, b1 to c1
     - 6.34 at 132.4 degrees
     - 6.11 at 125.8 degrees

The input conductance is about 10 mS, under the 20 mS that a match to
50 ohm needs, and the feedback path supplies half of it. The phase of the
stage-1 gain, about 130 degrees instead of 180, is why RF1 gives less
conductance than (1 + A1) / RF1.

Large-signal figures
--------------------

ip1db is the input 1 dB compression point at 2.7 GHz from the p1db bench,
and the least over 1.8, 2.7 and 3.6 GHz comes from the same bench with
band=1. The schematic figures are from ``make settling SETTLING_FACTOR=1``
and ``make settling SETTLING_FACTOR=1 P1DB_BAND=1`` on the benches of commit
3086959, the extracted ones from ``signoff run signoff/lna.toml`` at commit
becaf70, which ran the p1db bench at 2.7 GHz (``make large-signal`` runs it
now). The stretch limit is -25 dBm.

.. list-table:: ip1db (dBm)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - schematic, 2.7 GHz
     - schematic, least (at)
     - extracted, 2.7 GHz
     - iip3 run on the schematic
   * - typical
     - -19.77
     - -20.81 (1.8 GHz)
     - -17.94
     - void
   * - slow_hot
     - -21.03
     - -22.44 (1.8 GHz)
     - -19.06
     - void
   * - fast_cold
     - -19.07
     - -20.17 (1.8 GHz)
     - -17.35
     - void
   * - slow_cold
     - -20.68
     - -22.17 (1.8 GHz)
     - -18.69
     - void
   * - fast_hot
     - -18.66
     - -19.59 (1.8 GHz)
     - -16.97
     - void

At 2.7 GHz ip1db meets the stretch limit by 4.0 dB at slow_hot on the
schematic (by 2.6 dB for the least over the band) and by 5.9 dB after
extraction, where the gain is about 2 dB lower. The least point
is always at 1.8 GHz, where the gain is highest.

The block expands before it compresses. The base of each stage is fed from
pb1 through an rppd (RB1, RB2) and is held close to a voltage, so the
rectified drive raises the collector currents, and with them gm. At typical and
1.8 GHz the gain rises from 19.35 dB at -40 dBm to 21.95 dB at -26 dBm and
then falls by 2.4 dB over the next 4 dB (the steps of the p1db bench with
eight points a period, attempt uniform_x1 of doc/p1db_attempts.csv, whose
gains are in doc/p1db_steps.csv). For the same
reason the iip3 run is void at every corner. From -40 to -34 dBm a tone the
tones rise at 1.04 to 1.31 dB/dB and the third-order products at 1.67 to
2.25 dB/dB, outside the bands of 1 +- 0.1 and 3 +- 0.3 dB/dB, so the block
has no third-order intercept at those powers. The intercept that the bench
prints before its slope check, -23.3 to -25.7 dBm, is no IIP3 and is not
reported as one. A degenerated or current-fed base bias would cut the
expansion at the cost of NF and headroom at 0.9 V, and is not built.

Bench checks
------------

``make check-lna`` compares the sp bench's S21 at 2.7 GHz with a small-signal
model that lawvce solves by nodal analysis from the operating point, within
2.5 dB, and the nf bench's NF with a second ``.noise`` run whose 50 ohm
source is noisy and held at 290 K by ``dtemp``, within 0.1 dB. In
``make test`` at commit b38f921 the model was 1.52 dB over the bench and
both noise methods agreed to 0.0000 dB.

Rows out of reach
-----------------

S11 misses -10 dB at every corner (-9.00 dB at slow_hot). In the 156
attempts of ``make size-search`` S11 improves with a lower RF1, which costs
the S21 and NF margins at slow_hot that the own mismatch rows need, and the
VCE1 constraint keeps RL1 and the bleed from raising the loop gain. The
input admittance above shows the conductance is about half of what a match
needs. The row stays on signoff/pending with its figure.

Known weaknesses
----------------

* The replica's collector sits at the gate voltage of MI1, 0.367 V at
  typical against a VBE of 0.771 V (an operating point of the sp bench of
  ``signoff run`` at commit b38f921, after the trim), so the replica is in
  saturation while Q1 is not. The trim takes out the resulting offset of
  the current, but the replica does not copy Q1's base current exactly.
* VCE1 at slow_hot is 19 mV over the floor at the nominal and under it in
  some samples (0.494 V least, views/sizing_samples.csv). The S21 and NF
  rows at slow_hot over mismatch hold by 0.05 and 0.10 dB on the schematic,
  and both miss after extraction.
