LNA proof block
===============

The proof block of lawvce is a two-stage resistive-feedback LNA for 1.8 to
3.6 GHz from a 0.9 V supply, with no inductor. Both stages are common-emitter
npn13G2 stages with shunt feedback through an rppd resistor and a cap_cmim
that blocks DC, so each collector can sit below its base. Every size comes
from build/lawvce/sizing.csv, which ``lawvce size`` writes from the bias
point of ``lawvce choose``, and ``lawvce schematic-lna`` turns that table
into build/xschem/lna.sch, lna.sym and build/netlist/lna.spice. The block
holds kit devices only.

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
     - 0.9 V (0.855 to 0.945 V)
   * - vss
     - supply
     - ground and substrate

Circuit
-------

Q1 (17 emitters as Nx = 10 and Nx = 7) is the input device, with the emitter
count that ``lawvce choose`` gives for the density of least noise measure.
Its collector load is RL1 in parallel with a PMOS bleed (MBL) that carries
part of the stage current, so RL1 can be larger than the headroom alone would
allow while VCE1 stays above the VCE floor of the bias choice. MBL is short
(0.15 um) so that it stays near saturation with the 0.25 to 0.32 V left
across it. Its gate is biased from the bleed mirror through RG1 and
AC-coupled to b1 through CG1, so the bleed adds its own transconductance to
that of Q1 at no extra current. RF1 and CF1 feed back from c1 to b1.

C12 couples c1 to Q2 (13 emitters as Nx = 10 and Nx = 3), whose load RL2 is
chosen for S22 and whose feedback RF2 and CF2 set the stage gain. COUT
couples c2 to rfout.

Bias
----

An rppd resistor (RREF) sets the current of a CMOS beta multiplier in weak
inversion (MN1, MN2 with K = 8, MP1, MP2), with a start-up leg (MS1 to MS3).
Its current, n VT ln K / RREF, follows absolute temperature and the inverse
of the rppd corner, so gm times the rppd loads stays nearly constant. MR1
mirrors ten reference currents into the replica QR1, one emitter at the
density of Q1. The replica's collector drives the inverting NMOS MI1 into the
diode MD1, whose voltage steers the PMOS pass device MP1P in triode from vdd
to pb1. RB1 (5 kohm) feeds b1 from pb1 and RR1 (17 times RB1) feeds the
replica's base from the same node, so both carry the same IB RB drop. Q2 is
fed from pb1 too, through RB2 = RB1 x 17 / 13, so Q1, Q2 and the replica sit
at one current density and the second replica loop of the plan is not
needed. CD1 decouples pb1 and CC1 sets the dominant pole of the replica loop,
which oscillates without it. MBN and MBD mirror four reference currents into
the bleed with a width ratio of 41.

Q1 and Q2 are built below the chosen density of 0.792 mA/um2, at about
0.72 mA/um2 (IC1 0.768 mA at typical in the operating-point table). The mirror
ratio of MR1 is the stage current of the bias point (0.849 mA) over the
emitters and the reference, rounded down, which gives 10 in place of 10.65.
The reference itself runs at 16/17 of the current that the ratio is set for,
because the supply_budget of the target alone does not hold idd at fast_hot
and 0.9 V under 2 mA. Together these set stage 1 to 0.750 mA (0.700 mA/um2)
by design, and the operating point at typical lies 2.4 % above that value.

Devices
-------

The table is build/lawvce/sizing.csv as written by ``make size`` for the
default target. The rppd lengths follow the kit's value at b = 0,
R = 70e-6 / w + 260 l / (w + 6 nm), and the cap_cmim sides follow
1.5 fF/um2.

.. list-table::
   :header-rows: 1
   :widths: 10 14 18 22 36

   * - device
     - kind
     - nets
     - size
     - rule
   * - CIN
     - cap_cmim
     - rfin b1
     - w=8.165e-05 l=8.165e-05 m=1 (10 pF)
     - S11: reflection of -21 dB in 50 ohm at 1.8 GHz, whole pF
   * - Q1A
     - npn13G2
     - c1 b1 vss vss
     - Nx=10 (10 of 17 emitters)
     - emitter count of the bias point at J 0.792447 mA/um2, at most Nx 10 an instance
   * - Q1B
     - npn13G2
     - c1 b1 vss vss
     - Nx=7 (7 of 17 emitters)
     - emitter count of the bias point at J 0.792447 mA/um2, at most Nx 10 an instance
   * - RL1
     - rppd
     - vdd c1 vss
     - w=2e-06 l=8.371e-06 b=0 m=1 (1120 ohm)
     - design grid value; the bleed carries the rest of the stage current
   * - RF1
     - rppd
     - c1 f1 vss
     - w=1e-06 l=6.944e-06 b=0 m=1 (1865 ohm)
     - least RF1 in steps of 15 % from the match value 460.9 ohm that holds NF at 3.5 dB at typical and slow_hot
   * - CF1
     - cap_cmim
     - f1 b1
     - w=4.472e-05 l=4.472e-05 m=1 (3 pF)
     - plan value, blocks DC in the feedback
   * - RB1
     - rppd
     - pb1 b1 vss
     - w=5e-07 l=9.458e-06 b=0 m=1 (5000 ohm)
     - least value for under 0.05 dB of added noise
   * - MBL
     - sg13_lv_pmos
     - c1 gbl vdd vdd
     - w=3e-05 l=1.5e-07 ng=8 m=1 (0.574 mA needed)
     - headroom: at 0.855 V and 70 C, IC1 0.8574 mA (PTAT) and VCE1 at least 0.5375 V; short so that it stays near saturation
   * - CG1
     - cap_cmim
     - b1 gbl
     - w=3.651e-05 l=3.651e-05 m=1 (2 pF)
     - couples the bleed gate to b1, so the bleed adds its transconductance at no extra current
   * - RG1
     - rppd
     - gb gbl vss
     - w=5e-07 l=3.865e-05 b=0 m=1 (2e+04 ohm)
     - isolates the bleed gate from the mirror at RF
   * - C12
     - cap_cmim
     - c1 b2
     - w=5.774e-05 l=5.774e-05 m=1 (5 pF)
     - plan value
   * - Q2A
     - npn13G2
     - c2 b2 vss vss
     - Nx=10 (10 of 13 emitters)
     - stage 2 current 0.5735 mA at the replica density of Q1
   * - Q2B
     - npn13G2
     - c2 b2 vss vss
     - Nx=3 (3 of 13 emitters)
     - stage 2 current 0.5735 mA at the replica density of Q1
   * - RL2
     - rppd
     - vdd c2 vss
     - w=4e-06 l=1.548e-06 b=0 m=1 (118 ohm)
     - S22: highest value of the design grid that holds -8 dB at the slow corners
   * - RF2
     - rppd
     - c2 f2 vss
     - w=5e-07 l=1.681e-05 b=0 m=1 (8780 ohm)
     - gain of stage 2, design value
   * - CF2
     - cap_cmim
     - f2 b2
     - w=4.472e-05 l=4.472e-05 m=1 (3 pF)
     - plan value, blocks DC in the feedback
   * - RB2
     - rppd
     - pb1 b2 vss
     - w=5e-07 l=1.245e-05 b=0 m=1 (6538 ohm)
     - RB1 times 17 / 13, so Q1 and Q2 carry the same IB RB drop from pb1
   * - COUT
     - cap_cmim
     - c2 rfout
     - w=8.165e-05 l=8.165e-05 m=1 (10 pF)
     - S22: reflection of -21 dB in 50 ohm at 1.8 GHz, whole pF
   * - MN1
     - sg13_lv_nmos
     - nb nb vss vss
     - w=1e-05 l=1e-06 ng=2 m=1 (unit)
     - beta multiplier unit in weak inversion
   * - MN2
     - sg13_lv_nmos
     - pg nb ns vss
     - w=1e-05 l=1e-06 ng=2 m=8 (K = 8)
     - n VT ln K of about 75 mV across RREF at typical
   * - RREF
     - rppd
     - ns vss vss
     - w=1e-06 l=6.551e-05 b=0 m=1 (1.7e+04 ohm)
     - reference current 4.412 uA
   * - MP1
     - sg13_lv_pmos
     - nb pg vdd vdd
     - w=1e-05 l=1e-06 ng=1 m=1 (unit)
     - reference mirror
   * - MP2
     - sg13_lv_pmos
     - pg pg vdd vdd
     - w=1e-05 l=1e-06 ng=1 m=1 (unit)
     - reference mirror
   * - MS1
     - sg13_lv_pmos
     - sx vss vdd vdd
     - w=1.5e-07 l=1e-05 ng=1 m=1
     - weak pull-up of the start-up node
   * - MS2
     - sg13_lv_nmos
     - sx nb vss vss
     - w=1e-05 l=1e-06 ng=2 m=1 (unit)
     - start-up sense
   * - MS3
     - sg13_lv_nmos
     - pg sx vss vss
     - w=5e-07 l=5e-07 ng=1 m=1
     - pulls pg low while the reference is off
   * - MBN
     - sg13_lv_nmos
     - gb nb vss vss
     - w=1e-05 l=1e-06 ng=2 m=4 (4 units)
     - bleed reference
   * - MBD
     - sg13_lv_pmos
     - gb gb vdd vdd
     - w=7.317e-07 l=1.5e-07 ng=1 m=1 (ratio 41)
     - diode of the bleed mirror; the ratio holds VCE1 over the floor at 0.855 V and 70 C with slow MOS and HBT and fast passives
   * - MR1
     - sg13_lv_pmos
     - rc1 pg vdd vdd
     - w=1e-05 l=1e-06 ng=1 m=10 (44.12 uA)
     - mirror ratio: stage current over emitters and reference, rounded down; stage 1 at 0.75 mA
   * - QR1
     - npn13G2
     - rc1 br1 vss vss
     - Nx=1 (1 emitter)
     - replica at the density of both stages
   * - RR1
     - rppd
     - pb1 br1 vss
     - w=5e-07 l=0.0001652 b=0 m=1 (8.5e+04 ohm)
     - replica: 17 times RB1
   * - MI1
     - sg13_lv_nmos
     - gp1 rc1 vss vss
     - w=1e-06 l=1e-06 ng=1 m=1
     - inverting stage of the replica loop
   * - MD1
     - sg13_lv_pmos
     - gp1 gp1 vdd vdd
     - w=1e-06 l=1.3e-07 ng=1 m=1
     - diode load of the inverting stage
   * - MP1P
     - sg13_lv_pmos
     - pb1 gp1 vdd vdd
     - w=2e-05 l=1.3e-07 ng=1 m=1
     - pass device, 20 times the diode
   * - MK1
     - sg13_lv_nmos
     - pb1 nb vss vss
     - w=1e-05 l=1e-06 ng=2 m=1 (unit)
     - sink on pb1
   * - CD1
     - cap_cmim
     - pb1 vss
     - w=3.651e-05 l=3.651e-05 m=1 (2 pF)
     - decoupling of pb1
   * - CC1
     - cap_cmim
     - rc1 vss
     - w=3.651e-05 l=3.651e-05 m=1 (2 pF)
     - dominant pole of the replica loop; the loop oscillates without it

Sizing
------

``lawvce size`` sizes the block at the chosen density first and then at the
other densities that pass headroom, in order of noise measure. At each
density RF1 starts at the match value, (RF1 + RL') / (1 + gm1 RL') = 50 ohm
with RL' = RL1 || Rin2, and rises in steps of 15 % until NF holds 3.5 dB at
typical and slow_hot. An attempt is accepted when S21 at 3.6 GHz meets 16 dB
at typical and slow_hot, NF holds, the typical supply current fits
supply_budget and VCE1 holds the floor at slow_hot.
build/lawvce/sizing_attempts.csv records every density tried, and
build/lawvce/runs/size/ keeps the decks and the printed figures of every RF1
step. For the default target no density is accepted, so the density of least
noise measure whose NF holds is kept, and the command says by how much S21
falls short.

.. list-table:: sizing attempts (``make size``, typical and slow_hot)
   :header-rows: 1
   :widths: 12 10 14 14 12 12 26

   * - J (mA/um2)
     - emitters
     - S21 at 3.6 GHz, typical (dB)
     - S21 at 3.6 GHz, slow_hot (dB)
     - S11 (dB)
     - NF (dB)
     - result
   * - 0.792
     - 17
     - 16.47
     - 13.94
     - -6.16
     - 3.455
     - kept, S21 missed at slow_hot
   * - 1.077
     - 12
     - 17.44
     - 15.14
     - -5.55
     - 3.624
     - S21 and NF missed
   * - 0.583
     - 23
     - 14.62
     - 11.94
     - -5.84
     - 3.54
     - S21 and NF missed
   * - 1.464
     - 9
     - 18.64
     - 16.47
     - -5.28
     - 3.794
     - S21 met, NF missed
   * - 0.429
     - 31
     - 12.50
     - 9.68
     - -5.79
     - 3.754
     - S21 and NF missed
   * - 1.991
     - 6
     - 17.14
     - 15.36
     - -5.23
     - 4.556
     - S21 and NF missed

Lower densities either miss both by more or cannot be sized at all (no
positive RF1 matches, or the stage current is under one reference current
per emitter).

At the chosen density the match value of RF1 (460.9 ohm) leaves NF at 3.93 dB
at typical and 4.75 dB at slow_hot, and NF holds first at step 10 (1865 ohm),
where the search stops. The steps are those of ``make size``
(build/lawvce/runs/size/J0.792447/, RF1_0 to RF1_10), with S21 at 3.6 GHz and
the largest S11 and NF over the band.

.. list-table:: RF1 steps at 0.792 mA/um2 (``make size``)
   :header-rows: 1
   :widths: 8 12 14 14 13 13 13 13

   * - step
     - RF1 (ohm)
     - S21, typical (dB)
     - S21, slow_hot (dB)
     - S11, typical (dB)
     - S11, slow_hot (dB)
     - NF, typical (dB)
     - NF, slow_hot (dB)
   * - 0
     - 460.9
     - 12.47
     - 10.53
     - -16.01
     - -12.23
     - 3.93
     - 4.75
   * - 1
     - 530.1
     - 13.15
     - 11.14
     - -14.34
     - -11.18
     - 3.72
     - 4.52
   * - 2
     - 609.6
     - 13.75
     - 11.68
     - -12.96
     - -10.30
     - 3.55
     - 4.32
   * - 3
     - 701.0
     - 14.29
     - 12.15
     - -11.82
     - -9.55
     - 3.39
     - 4.15
   * - 4
     - 806.2
     - 14.75
     - 12.55
     - -10.86
     - -8.92
     - 3.26
     - 4.00
   * - 5
     - 927.1
     - 15.16
     - 12.89
     - -10.05
     - -8.38
     - 3.14
     - 3.87
   * - 6
     - 1066
     - 15.51
     - 13.17
     - -9.37
     - -7.92
     - 3.04
     - 3.76
   * - 7
     - 1226
     - 15.81
     - 13.42
     - -8.66
     - -7.54
     - 2.95
     - 3.67
   * - 8
     - 1410
     - 16.07
     - 13.62
     - -7.91
     - -7.10
     - 2.88
     - 3.59
   * - 9
     - 1622
     - 16.29
     - 13.80
     - -7.26
     - -6.60
     - 2.81
     - 3.52
   * - 10
     - 1865
     - 16.47
     - 13.94
     - -6.69
     - -6.16
     - 2.76
     - 3.45

Operating point
---------------

Made by ``make lna-report`` (build/lawvce/lna_operating_point.csv) at the VDD
of each corner. The pass drop is VDD - V(pb1).

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 10 10 10 10 12

   * - corner
     - IC1 (mA)
     - IC2 (mA)
     - bleed (mA)
     - idd (mA)
     - VCE1 (V)
     - VCE2 (V)
     - VBE1 (V)
     - pass drop (mV)
   * - typical
     - 0.768
     - 0.590
     - 0.550
     - 1.440
     - 0.656
     - 0.831
     - 0.768
     - 127.6
   * - slow_hot
     - 0.738
     - 0.566
     - 0.505
     - 1.383
     - 0.568
     - 0.783
     - 0.730
     - 113.7
   * - fast_cold
     - 0.843
     - 0.647
     - 0.626
     - 1.580
     - 0.727
     - 0.875
     - 0.792
     - 151.0
   * - slow_cold
     - 0.568
     - 0.436
     - 0.369
     - 1.065
     - 0.612
     - 0.799
     - 0.796
     - 53.8
   * - fast_hot
     - 1.025
     - 0.788
     - 0.761
     - 1.920
     - 0.587
     - 0.770
     - 0.723
     - 127.9

VCE1 stays above the floor of 0.5375 V at every corner, by 30 mV at
slow_hot. IC1 is 26 % under typical at slow_cold and 33 % over it at
fast_hot.

Rows at the corners
-------------------

Made by ``signoff run signoff/lna.toml`` on the schematic netlist
(build/signoff/lna/spec/values.csv). The idd row is taken at 0.9 V at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 16 12 11 11 11 11 11 17

   * - row
     - limit
     - typical
     - slow_hot
     - fast_cold
     - slow_cold
     - fast_hot
     - result
   * - s21 (dB)
     - >= 16
     - 16.47
     - 13.94
     - 18.83
     - 13.81
     - 18.29
     - missed
   * - nf (dB)
     - <= 3.5
     - 2.76
     - 3.45
     - 2.23
     - 2.96
     - 2.74
     - met
   * - s11 (dB)
     - <= -10
     - -6.69
     - -6.16
     - -7.19
     - -6.16
     - -7.20
     - missed
   * - s22 (dB)
     - <= -8
     - -8.97
     - -8.34
     - -9.72
     - -8.36
     - -9.72
     - met
   * - idd (mA)
     - <= 2
     - 1.440
     - 1.423
     - 1.541
     - 1.101
     - 1.966
     - met
   * - mu
     - >= 1
     - 1.33
     - 1.39
     - 1.27
     - 1.39
     - 1.26
     - met
   * - startup (mA)
     - >= 0.5
     - 1.42
     - 1.34
     - 1.58
     - 1.02
     - 1.92
     - met
   * - settle (us)
     - <= 2
     - 0.79
     - 0.79
     - 0.75
     - 0.94
     - 0.63
     - met
   * - gain_at_075 (dB, stretch)
     - <= 1
     - 15.1
     - 1.28
     - 33.5
     - 36.8
     - 0.62
     - missed

NF at slow_hot has 0.045 dB of margin.

Crossings
---------

The five corners pair slow passives with slow transistors and fast passives
with fast transistors. The crossings of passives against transistors are run
outside CI with ``make crossings``, which calls
``signoff sim signoff/crossings.toml BENCH --schematic``. signoff/crossings.toml
includes signoff/lna.toml and adds each crossing as a corner of its own, with
its process, hbt, res, cap, temp and vdd. The extracted netlist takes the
place of the schematic once the layout exists. The rows that the crossings
miss and their figures are kept in signoff/pending.

Mismatch
--------

``signoff run signoff/lna.toml`` runs 30 fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 22 16 26 14 22

   * - row
     - corner
     - range of the 30 samples
     - limit
     - result
   * - s21_mismatch
     - typical
     - 13.65 to 18.40 dB
     - >= 16 dB
     - missed by 15 samples
   * - idd_mismatch
     - typical
     - 1.226 to 1.615 mA
     - <= 2 mA
     - met
   * - idd_mismatch_hot
     - fast_hot
     - 1.665 to 2.219 mA
     - <= 2 mA
     - missed by 11 samples
   * - s21_mismatch_slow
     - slow_cold
     - 11.12 to 15.38 dB
     - >= 16 dB
     - missed by every sample

The kit's HBT mismatch library (sg13g2_hbt_mod_mismatch.lib) gives every
npn13G2 instance its own area factor, agauss(1, 0.1), whatever its Nx. Q1
and Q2 take their currents from the single replica instance QR1, so its area
factor can move both stage currents together by about 10 % (1 sigma). Runs on an
earlier design with the HBT mismatch switched off (mm_ok=0) and with larger
reference and mirror devices were made while designing and were not recorded,
so this page gives no figure for the share of the replica in the spread.

Noise contributions
-------------------

Made by ``make lna-report`` (build/lawvce/lna_noise_shares.csv): the share of
each group in the output noise power integrated over the band, with a
noiseless 50 ohm source and load.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - group
     - typical (%)
     - slow_hot (%)
   * - Q1
     - 62.3
     - 62.1
   * - bleed (MBL, RG1)
     - 20.6
     - 21.6
   * - RF1
     - 9.9
     - 9.0
   * - stage 2 (Q2, RL2, RF2, RB2)
     - 4.9
     - 6.2
   * - RL1
     - 2.8
     - 3.2
   * - RB1
     - 1.3
     - 1.0
   * - bias (reference, replica, mirrors)
     - under 0.05
     - under 0.05

ngspice integrates each device on its own, so the shares add to about 102 %
(the correlated parts inside each device are counted apart). Against the
plan's budget, Q1 and the bleed together take the place of Q1 alone, RF1
costs less than planned because RF1 is three times larger, and the bias
network adds nothing measurable.

Bench checks
------------

``make check-lna`` compares the sp bench's S21 at 2.7 GHz with a hand-built
small-signal model that lawvce solves by nodal analysis (each npn13G2 as a
hybrid pi and each MOS as gm, gds and its capacitances, all from the
operating point, with the passives of the sizing table), within 2.5 dB, and
the nf bench's NF with a second ``.noise`` run whose 50 ohm source is noisy
and held at 290 K by ``dtemp``, within 0.1 dB. On the default target
``make check-lna`` gave 19.78 dB from the model against 18.02 dB from the
bench, and 2.758 dB by both noise methods.

Rows out of reach
-----------------

The block misses s21 and s11 at the slow corners and the three mismatch rows
above. The runs of ``make size``, ``make lna-report`` and ``signoff run``
bound the result on this design as follows.

* S21 at 3.6 GHz misses 16 dB at slow_hot at every density that holds NF
  (sizing attempts table). The one density that meets it at both corners,
  1.464 mA/um2, leaves NF at 3.794 dB with the largest RF1 tried. At the
  chosen density S21 at slow_hot rises by 0.17 and 0.15 dB over the last
  two RF1 steps.
* The idd row binds at fast_hot (1.966 mA), where IC1 is 33 % over typical,
  while IC1 at slow_cold is 26 % under it (operating-point table). Both
  stages follow the one reference at every corner, so more current at the
  slow corners means more at fast_hot too.
* S11 holds -10 dB at both corners only up to step 2 of RF1 (609.6 ohm),
  where S21 at 3.6 GHz is 13.75 dB at typical and NF is 3.55 dB at typical
  and 4.32 dB at slow_hot. No RF1 step meets S11 together with S21 or with
  NF.
* The nominal S21 at slow_cold (13.81 dB) is already under the limit of
  s21_mismatch_slow. s21_mismatch and idd_mismatch_hot miss by the spread of
  the 30 samples around nominals of 16.47 dB and 1.966 mA. How much of that
  spread the replica's area factor causes is not known, because no such run
  was recorded.

Other topologies were tried on the schematic before this design: a triode
bleed with two replica loops, an ideal current source in place of the bleed,
a raised reference at slow_hot, pair feedback from Q2's emitter, a low RF2 at
the output and a VCE1 servo in place of the replica. They were run with their
own decks in working copies and were not recorded, so this page gives none of
their figures and rests no claim on them.

These rows stay on signoff/pending with their figures.
