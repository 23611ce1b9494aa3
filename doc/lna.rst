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

Q1 (17 emitters as Nx = 10 and Nx = 7) is the input device at the density of
least noise measure. Its collector load is RL1 in parallel with a PMOS bleed
(MBL) that carries part of the stage current, so RL1 can be larger than the
headroom alone would allow while VCE1 stays above the VCE floor of the bias
choice. MBL is short (0.15 um) so that it stays near saturation with the
0.25 to 0.32 V left across it. Its gate is biased from the bleed mirror
through RG1 and AC-coupled to b1 through CG1, so the bleed adds its own
transconductance to that of Q1 at no extra current. RF1 and CF1 feed back
from c1 to b1.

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
typical and slow_hot, because the match value alone leaves NF at 4.2 dB
there. An attempt is accepted when S21 at 3.6 GHz meets 16 dB at typical and
slow_hot, NF holds, the typical supply current fits supply_budget and VCE1
holds the floor at slow_hot. build/lawvce/sizing_attempts.csv records every
attempt. For the default target no density is accepted, so the density of
least noise measure whose NF holds is kept, and the command says by how much
S21 falls short.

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
slow_hot. The stage currents follow the reference, which is 26 % under
typical at slow_cold and 33 % over it at fast_hot.

Rows at the corners
-------------------

Made by ``signoff sim signoff/lna.toml sp nf supply step --schematic`` on the
schematic netlist. The idd row is taken at 0.9 V at every corner.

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

At 0.75 V the reference and the replica loop lose regulation at three
corners, which is why the stretch row reads far over its bound there. NF at
slow_hot has 0.045 dB of margin.

Crossings
---------

The five corners pair slow passives with slow transistors. The crossings of
passives against transistors are run once outside CI with
``make crossings`` (build/lawvce/crossings.csv), on the schematic at 0.855 V
(idd at 0.9 V) and at 0, 27 and 70 degrees C.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - crossing
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
     - idd (mA)
     - startup, settle
     - result
   * - passives_slow: res and cap wcs, mos ff, hbt bcs
     - 16.53 to 16.62
     - -6.08 to -6.28
     - 2.51 to 3.00
     - 1.24 to 1.58
     - met
     - s11 missed
   * - passives_fast: res and cap bcs, mos ss, hbt wcs
     - 15.62 to 15.77
     - -7.23 to -7.30
     - 2.73 to 3.19
     - 1.36 to 1.76
     - met
     - s21 and s11 missed

S22 and mu hold at every crossing. The crossings miss only the two rows that
the corners miss, and by less, so they add no case of their own. They stay
listed with the corner rows.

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

The kit's mismatch model gives every npn13G2 instance its own area factor
with a sigma of 10 %, whatever its Nx. The single replica instance therefore
sets both stage currents to about 10 % (1 sigma), and the spread of idd and
S21 follows from it. Runs made while designing showed where the spread comes
from: on the first design, with the HBT mismatch switched off (mm_ok=0 on
every npn13G2) the idd sigma at fast_hot fell from 0.125 to 0.035 mA, while
reference and mirror MOS devices four times larger changed it by under
0.01 mA.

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
above. Two design passes made 63 recorded attempts on the schematic, with
the figures of each at typical and slow_hot. The ones that bound the result
are these.

.. list-table::
   :header-rows: 1
   :widths: 6 46 24 24

   * - attempt
     - change
     - typical: S21 / S11 / NF (dB)
     - slow_hot: S21 / S11 / NF (dB)
   * - 1
     - first design: bleed of 46 um by 0.3 um in triode, RL1 1459, RF1 1250 ohm, two replica loops
     - 15.04 / -7.43 / 3.28
     - 12.67 / -6.45 / 4.11
   * - 2
     - first design at RL1 1363 and RF1 1066 ohm, the bleed replaced by an ideal current source
     - 16.22 / -10.86 / 2.97
     - 13.66 / -8.52 / 3.74
   * - 3
     - first design with the reference raised to 2 mA at slow_hot only, RL1 700, RF1 700 to 1300 ohm
     - (not run)
     - 15.02 to 16.63 / -10.53 to -7.44 / 3.81 to 3.36
   * - 4
     - pair feedback from Q2's emitter to b1 in place of RF1 (RE2 20 ohm, RFP 300 to 1200 ohm)
     - 12.71 to 14.07 / -11.61 to -3.92 / 3.68 to 3.01
     - 10.74 to 11.74 / -9.77 to -3.99 / 4.47 to 3.81
   * - 5
     - low RF2 at the output (RL2 200 ohm, RF2 600 to 2400 ohm)
     - 11.01 to 14.10 / -4.73 to -6.56 / 3.77 to 3.49
     - 9.02 to 11.96 / -4.33 to -5.95 / 4.71 to 4.35
   * - 6
     - VCE1 servo in place of the replica (idd sigma 0.081 mA at fast_hot)
     - 15.9 / -7.49 / 2.77
     - 12.4 / -6.15 / 3.65
   * - 7
     - this design with RF1 700 and 1000 ohm
     - 14.3 and 15.4 / -11.8 and -9.68 / 3.39 and 3.08
     - 12.1 and 13.1 / -9.58 and -8.14 / 4.15 and 3.81
   * - 8
     - this design (short bleed with its gate on b1, Q2 on the replica of Q1)
     - 16.47 / -6.69 / 2.76
     - 13.94 / -6.16 / 3.45

Attempts 1 to 7 were made with their own decks in working copies of this
repository, on the same sweeps as the benches, and attempt 8 is the signoff
run above. They show the following, which no sizing of two stages at 0.9 V
without inductors changed.

* S21 at 3.6 GHz is limited by the capacitance at c1, where 100 fF costs
  about 2.6 dB, and by the output stage, which gives about gm2 x 35 ohm into
  the 50 ohm load. The idd limit at fast_hot, with the reference 33 % over
  typical there, caps IC2, and the slow corners carry up to 26 % less.
* S11 is limited by the input reactance of -46 to -52 ohm across the band,
  which alone caps S11 near -7.6 dB. A lower RF1 improves S11 only at the
  cost of S21 and NF (attempt 7), and even a 2 mA stage current at slow_hot
  gives no RF1 that meets 16 dB and -10 dB together (attempt 3).
* The mismatch rows follow the 10 % area sigma of the single replica
  instance, and the VCE1 servo that removed it (attempt 6) still reached
  2.168 mA at fast_hot and cost 1 to 2 dB of S21.

These rows stay on signoff/pending with their figures.
