Layout
======

Every layout is drawn from a plan that ``lawvce plan`` writes to build/layout/
as JSON. layout/place.py reads the plan in KLayout (``klayout -zz -r
layout/place.py -rd plan=PLAN -rd gds=GDS``), places the kit's SG13_dev PCells
and the plan's own cells, draws the rectangles and labels and writes the GDS.
Every size is set in the plan generator. The SG13G2 rules that it draws by are
held in lawvce/geometry.tcl, taken from the SG13G2 Layout Rules (Rev. 0.4,
sections 2, 5.8, 5.14, 5.16, 5.17, 5.19 to 5.22, 6.11 and 7.3), and a unit
test compares them with the rule values that the kit's DRC deck reads.

The LNA
-------

The top cell lna holds lna_rf at its origin and lna_bias above it. ``make
layout`` builds build/gds/lna.gds from build/layout/lna.json and writes a
picture of it to build/layout/lna.png (layout/picture.py, which shows the
metals and the MIM). Only lna carries port labels, each on metal at the
cell's edge.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - port
     - layer
     - where
   * - rfin
     - TopMetal1
     - left edge, at the middle of CIN's lower plate
   * - rfout
     - Metal5
     - right edge, at the middle of COUT's lower plate
   * - vss
     - Metal3
     - lower left corner, on the vss strap of lna_rf's ring
   * - vdd
     - Metal5
     - left edge, at the end of lna_bias's upper strap
   * - trim[0] to trim[6]
     - Metal2
     - top edge, on lna_bias's pins

lna_bias stands 4 um above lna_rf, at the left edge. In that gap the channel
router joins pb1 and gb between the Metal2 pins of the two cells on one
Metal3 track each, a stack takes vss from a tap of lna_rf's ring up to the
lower vss strap of lna_bias on Metal5, and vdd runs on a 2 um Metal4 wire
from lna_rf's vdd pin along the gap, up past the right edge of lna_bias and
into its upper vdd strap.

lna_bias is drawn by lawvce/plan_bias.tcl (see Bias cell). The bounding box
of lna is 263.785 by 257.08 um (67815 um2, ``signoff run`` at commit
6ecb972), of which lna_rf takes 263.785 by 123.87 um. lna is clean in the
kit's DRC deck and in LVS with pins and device sizes in that run.

lna_rf
------

The signal path runs along the lower row from left to right. CIN's two
plates stand in a column at the left edge, rfin on TopMetal1 at the lower
one. Stage 1, C12, stage 2 and COUT's two plates follow. The plates of one
column abut, so their Metal5 plates merge, and a 10 um TopMetal1 wire joins
their top plates. A second row above a routing channel holds CF1, CG1, RG1,
the feeds from the bias and CF2.

In each stage the npn13G2 instances stand upright in one column (mirrored and
turned by 90 degrees), bases to the left and collectors to the right. The base
strips lie on a Metal1 bar that climbs to Metal5 at its outer edge every 8 um
and there merges with the Metal5 plate on its left, which is CIN for stage 1
and C12 for stage 2, so Q1's base wire is the 3.1 um from its base strip to
the plate. The climbs keep 1.2 um from the emitter strap, because at the least
space their sidewalls on Metal2 to Metal4 added about 5 fF to each base. The
emitter strips go straight down to the vss strap on a Metal2 strap, with
Metal3 and Metal4 over its middle 1 um. The collector strips are joined end to
end. Above the column the base resistor hangs from the base bar, and the
feedback resistor, the load and, in stage 1, MBL with its ntap1 stand on a
collector bar on Metal1 and Metal2. A stack of 16 cuts on each level from
Metal1 to Metal5 rises beside the collector strip to TopMetal1, which runs
into the top plate of the next cap (C12 for stage 1, COUT for stage 2), so c1
is the two collector strips, the short bar and that stack.

CF1 stands beside CIN's upper plate and shares its Metal5 (b1). CG1's top
plate reaches b1 through a TopVia1 on a Metal5 tab of CF1, and its bottom
plate (gbl) joins RG1 on Metal5 and runs along the channel on Metal5 to
MBL's gate. CF2's Metal5 joins that of C12 across the channel. The feedback
resistors' far ends climb to TopMetal1 and run into the top plates of CF1
and CF2. The channel holds the vdd strap on Metal3 and Metal4 and the pb1
track on Metal3, fed from the bias on Metal4 and Metal2 between CG1 and CF2,
where gb reaches RG1.

A ring of ptap1 under Metal1 surrounds the cell. Its lower side is the vss
strap on Metal1 to Metal4, and its upper side is the substrate-tap guard
between lna_rf and lna_bias. lawvce/plan_rf.tcl places every wire of the
cell itself with the primitives of lawvce/geometry.tcl, because the channel
router would join nets on Metal4 across the devices and cannot reach a cap
plate. Before the plan is
written, the wiring is checked against itself and the devices' metal for
shorts and spaces. lawvce/plan_rf.tcl fails when a sizing row of the cell
is missing or carries other nets than the floorplan draws, so a cap whose
plates are given in the other order is not drawn silently.

.. list-table:: pins of lna_rf in its own frame (um), joined in lna
   :header-rows: 1
   :widths: 15 20 65

   * - net
     - layer
     - box
   * - rfin
     - TopMetal1
     - 0, 29.965, 5, 34.965
   * - rfout
     - Metal5
     - 258.785, 29.97, 263.785, 34.97
   * - vss
     - Metal3
     - 0, 0, 2, 2
   * - vss_top
     - Metal3
     - 3, 121.87, 7, 123.87
   * - vdd
     - Metal4
     - 150.83, 122.87, 152.83, 123.87
   * - pb1
     - Metal2
     - 150.03, 122.87, 150.33, 123.87
   * - gb
     - Metal2
     - 148.93, 122.87, 149.23, 123.87

Cap plates
----------

The Metal5 plate of a cap_cmim carries its capacitance to the substrate,
7.1 aF/um2 and 27.5 aF/um of edge in Magic's tables, and the edge of the
TopMetal1 plate adds about 32 aF/um. The first net of a sizing row is the top
plate.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 25 30

   * - cap
     - top plate
     - Metal5 plate
     - Metal5 plate size
     - Metal5 to substrate
   * - CIN, 2 plates
     - rfin
     - b1
     - 58.935 um square each
     - 62.5 fF
   * - CF1
     - f1
     - b1
     - 45.92 um square
     - 20.1 fF
   * - CG1
     - b1
     - gbl
     - 37.715 um square
     - 14.3 fF
   * - C12
     - c1
     - b2
     - 58.935 um square
     - 31.3 fF
   * - CF2
     - f2
     - b2
     - 45.92 um square
     - 20.1 fF
   * - COUT, 2 plates
     - c2
     - rfout
     - 58.935 um square each
     - 62.5 fF

Each cap joins two nodes that are one node at RF: at 3.6 GHz the smallest, CG1
at 2 pF, is 22 ohm, against 50 ohm at the ports and hundreds of ohm at the
bases and collectors. Moving a Metal5 plate to the other net therefore changes
little. The schematic with these plate capacitances added (ideal capacitors to
vss in a scratch copy of build/netlist/lna.spice, sp bench at typical) gave
15.78 dB of least S21 and -7.70 dB of largest S11 with the plates as drawn,
15.81 dB and -7.74 dB with every plate on the other net, and 16.87 dB and
-9.31 dB without plate capacitance. C12 and CF2 put 51 fF on b2, which the 5
pF of C12 couples to c1, so their Metal5 plates load stage 1 as much as c1's
own wiring does.

RF net capacitance
------------------

``make wiring`` (``lawvce wiring``) sums the wiring capacitance of rfin, b1,
c1, b2, c2 and rfout in the netlist that ``signoff run`` extracts
(build/signoff/lna/netlists/lna.spice), to vss and to the other nets, and
writes build/layout/wiring.csv. The figures below are from ``make wiring``
after ``make test`` at commit 364e083. An extraction of lna_rf alone at
commit 59e8320 gave the same within 0.4 fF.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 34

   * - net
     - to vss (fF)
     - to other nets (fF)
     - in all (fF)
     - largest coupling (fF)
   * - rfin
     - 11.38
     - 12.43
     - 23.80
     - b1 8.88
   * - b1
     - 92.47
     - 24.05
     - 116.52
     - rfin 8.88
   * - c1
     - 17.16
     - 10.86
     - 28.02
     - vdd 5.15
   * - b2
     - 60.55
     - 16.24
     - 76.79
     - vdd 4.36
   * - c2
     - 23.68
     - 10.79
     - 34.47
     - rfout 8.02
   * - rfout
     - 62.85
     - 9.08
     - 71.92
     - c2 8.02

Most of b1, b2 and rfout to vss is the Metal5 plates of the table above. The
couplings between the two nets of one cap (rfin to b1, c2 to rfout) lie in
parallel with it.

Rows after extraction
---------------------

``signoff run signoff/lna.toml`` judges every row on the extracted lna,
with the capacitance of the wiring and no wire resistance
(``parasitics = "c"``, see below). The schematic columns are ``signoff sim
signoff/lna.toml BENCH --schematic`` at commit 59e8320, and the extracted
columns are ``signoff run signoff/lna.toml`` at commit 6ecb972, both with
the sizing of commit b38f921.

.. list-table::
   :header-rows: 1
   :widths: 32 12 20 14 22

   * - row
     - schematic, typical
     - schematic, worst
     - extracted, typical
     - extracted, worst
   * - s21, least S21 (dB, at least 16)
     - 16.87
     - 16.08 (fast_hot)
     - 14.59
     - 13.97 (fast_hot)
   * - nf, largest NF (dB, at most 3.5)
     - 2.88
     - 3.28 (slow_hot)
     - 3.04
     - 3.46 (slow_hot)
   * - s11, largest S11 (dB, at most -10)
     - -9.31
     - -9.00 (slow_hot)
     - -6.63
     - -6.22 (slow_hot)
   * - s22, largest S22 (dB, at most -8)
     - -8.93
     - -8.38 (slow_hot)
     - -8.88
     - -8.35 (slow_hot)
   * - idd, supply current at 0.9 V (mA, at most 2)
     - 1.714
     - 1.966 (slow_hot)
     - 1.707
     - 1.964 (slow_hot)
   * - stability, least mu (at least 1)
     - 1.33
     - 1.27 (fast_cold)
     - 1.33
     - 1.27 (fast_cold)
   * - startup (mA, at least 0.5)
     - 1.60
     - 1.39 (slow_cold)
     - 1.56
     - 1.35 (slow_cold)
   * - settle (us, at most 2)
     - 0.64
     - 0.98 (slow_cold)
     - 0.66
     - 1.04 (slow_cold)

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - mismatch row, 30 samples
     - schematic, worst sample
     - extracted, worst sample
   * - s21_mismatch, at typical
     - 16.42
     - 14.28
   * - idd_mismatch, at typical
     - 1.719
     - 1.720
   * - idd_mismatch_hot, at fast_hot
     - 1.960
     - 1.956
   * - s21_mismatch_slow, at slow_cold
     - 16.32
     - 13.96
   * - s21_mismatch_slow_hot, at slow_hot
     - 16.05
     - 13.84
   * - nf_mismatch_slow_hot, at slow_hot
     - 3.40
     - 3.61

After extraction s21, s11 and the S21 mismatch rows miss, and
nf_mismatch_slow_hot misses by 0.11 dB, while nf holds by 0.04 dB. The
stretch row area misses at 67815 um2. The misses stand in signoff/pending
with both figures. At typical, least S21 falls from 16.87 dB to 14.59 dB
with the wiring capacitance alone. The cap plates take it to 15.78 dB (see
Cap plates), so about 1.1 dB of the loss follows from the sizing of the
coupling and feedback capacitors, and the rest from the wiring of b1, b2 and
the collectors (see RF net capacitance).

The sign-off leaves the wire resistance out. With ``parasitics = "rc"`` and
the default Sparse solver the step bench took 8 to 20 minutes a corner on the
extracted block and was void at fast_cold, where an operating point of the
trim search failed to converge. With the KLU solver of commit 3a1e212 (see
Solver on the Benches page) one run of each bench on one core took 15 to
29 s (sp), 8 to 20 s (supply), 73 to 110 s (step) and 32 to 88 s (nf, which
stays on Sparse). The configuration asks for 95 sp runs, 35 nf runs, 70
supply runs and 5 step runs, so the spec group comes to about 4400 s of one
core, about 37 minutes on two. A whole ``signoff run -j 2`` of that configuration on
two cores (pinned with taskset, on the benches of commit da63ed7) then took
53 min 43 s, recorded in doc/rc_figures.csv. With at least 11 minutes of CI
outside ``signoff run`` that is past the 60 minutes of CI, so the sign-off
stays on ``"c"``. That run failed the faults check, because input_emitters
is caught by spec:nf, which fails on the clean block too with ``"rc"``. The times are those of the Solver table, from
runs of ``signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1`` on a
copy of signoff/lna.toml with ``parasitics = "rc"``, which is not
committed. The same runs, recorded in doc/rc_figures.csv, put S21 at 13.15
(slow_hot) to 14.57 dB over the corners, 13.82 dB at typical and 13.34 dB at
fast_hot against 14.59 and 13.97 dB with ``"c"``, and NF at 3.52 to 4.33 dB,
against the limit of 3.5 dB. With ``"rc"`` the nf row would therefore fail
on the clean block too, and the fault input_emitters, which is caught by
spec:nf, would catch nothing. On a scratch copy of the schematic netlist with the RF rows
replaced by the lna_rf netlist extracted with ``"rc"`` at commit 59e8320,
least S21 at typical was 13.71 dB and NF at slow_hot 4.34 dB, so the wire
resistance costs a further 0.9 dB of S21 that this sign-off does not see.

Part of that resistance is an artefact of the extraction. Magic draws no
resistance in the wires to an npn13G2, and the netlist joins each
transistor's terminal to the terminal of another device on its net: the
bases to RB1 and RB2 and c2 to RF2, each behind the single 17 ohm poly
contact of a 0.5 um rppd, and c1 to a drain of MBL. With the transistors
joined instead to the junction of the metal around them (a scratch edit of
the same netlist), least S21 at typical was 14.27 dB and NF at slow_hot
3.51 dB, against 13.71 dB and 4.34 dB.

Faults
------

Four [[fault]] entries of signoff/lna.toml plant three faults in the layout
and the sizing of lna. ``signoff run`` applies each patch of tests/faults/ to
a copy of the project, runs the entry's build in that copy and then the check
that must fail. The two patches on lawvce/plan_rf.tcl add their rectangle
after the plan's own check of shorts and spaces, because that check refuses
either fault before a GDS is written. ``lawvce size`` refuses the committed
sizing under the input_emitters patch, so that fault's build writes
build/lawvce/sizing.csv straight from the patched rules with
``tclsh tests/faults/sizing_rules.tcl TARGET build`` and then runs ``make
schematic layout``. On a clean tree that script writes the rows of
views/sizing.csv.

.. list-table::
   :header-rows: 1
   :widths: 16 30 12 42

   * - fault
     - patch
     - must fail
     - signoff printed
   * - metal_spacing
     - metal_spacing.patch: the vdd strap of lna_rf widened on Metal3 by
       0.2 um, 0.1 um from the pb1 track
     - drc
     - caught by drc:lna/M3.b at (110.827, 66.185), which M3.e also flags
   * - feedback_short
     - feedback_short.patch: Metal1 over RF1 from its PLUS head to its MINUS
       head, so c1 and f1 are one net
     - lvs
     - caught by lvs:lna: 9 rppd in the layout and 10 in the schematic, 41
       nets against 42, with c1, f1 and f2 of the schematic unmatched
   * - feedback_short, spec:s21 entry (taken out)
     - feedback_short.patch
     - spec:s21
     - spec:s21 fails without the fault too, so it can catch nothing
   * - input_emitters
     - input_emitters.patch: Q1 at Nx 5 and 3 (8 emitters) in place of 10
       and 7, with RB2, RR1 and RBB unchanged
     - spec:nf
     - caught by spec:nf: 5.297 dB at fast_hot, 4.400 to 5.297 dB over the
       five corners

signoff judges the spec rows on a layout that fails LVS. Under
feedback_short the least S21 is -4.38 dB at fast_hot (-3.90 to -4.38 dB
over the corners), but without the fault it is 13.97 dB at fast_hot against
16 dB, so that entry was taken out of signoff/lna.toml after this run, and
signoff/pending says why, until s21 is met. Without the input_emitters fault the largest NF is 3.464 dB at
slow_hot, only 0.036 dB inside the limit. Should nf fail on the clean
design, signoff reports that entry as one that can catch nothing. With Q1
halved the trim runs to its last code (127) at slow_hot and slow_cold.

The figures above are from ``signoff run signoff/lna.toml --only faults -j
2`` on two cores at commit 4ea8787. It runs two faults at a time, and
each took the time below from its copy to its verdict. A whole ``signoff
run`` takes the clean drc, lvs and spec items from its own checks, so the
faults add these times and no more. With --only faults the clean items are
judged again, and the whole spec took another 20 minutes on one core,
because each of these runs gets the cores divided by the number of faults.
The run took 1317 s in all.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - fault
     - time (s)
     - verdict
   * - bcor_sign, largest_vce
     - 3 each
     - caught
   * - metal_spacing
     - 29
     - caught
   * - feedback_short
     - 14
     - caught
   * - feedback_short_s21
     - 38
     - fails, pending
   * - input_emitters
     - 36
     - caught

Crossings after extraction
--------------------------

``make crossings`` runs the benches on the extracted lna at the crossings of
passives against transistors (signoff/crossings.toml: slow passives with
fast transistors and fast passives with slow transistors, at 0, 27 and 70
degrees C and 0.855 V), outside CI, through ``signoff sim
signoff/crossings.toml BENCH --corner ...``. At commit 61d1496:

.. list-table::
   :header-rows: 1
   :widths: 18 24 24 34

   * - row
     - worst
     - at
     - result
   * - s21
     - 12.88 dB
     - passives_fast_70
     - missed at all six crossings (12.88 to 15.77 dB)
   * - s11
     - -6.48 dB
     - passives_fast_27
     - missed at all six
   * - nf
     - 3.72 dB
     - passives_fast_70
     - missed at passives_fast_70 only
   * - s22
     - -8.23 dB
     - passives_slow_70
     - met
   * - stability
     - 1.26
     - passives_fast_70
     - met
   * - idd (0.9 V)
     - 1.957 mA
     - passives_fast_70
     - met
   * - startup
     - 1.28 mA
     - passives_slow_70
     - met
   * - settle
     - 0.97 us
     - passives_slow_0
     - met
   * - gain_at_075 (stretch)
     - 41.5 dB
     - passives_fast_0
     - missed

The misses stand in signoff/pending under lawvce:crossings. Fast passives
with slow transistors are the worst pairing for S21 and NF, where the rppd
loads RL1 and RL2 are lowest.

Plan format
-----------

A plan names its top cell and holds every cell, with the table of layers that
place.py draws by.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - key
     - holds
   * - top
     - the name of the top cell
   * - layers
     - GDS layer and datatype of each drawing layer by name (``"Metal2": [10, 0]``)
   * - purposes
     - datatypes of the pin shapes and texts of labels (2 and 25)
   * - cells
     - the cells, each with a name, instances, rects and labels

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - item
     - keys
   * - PCell instance
     - name, library (SG13_dev), pcell, parameters, x, y, rotation, mirror
   * - cell instance
     - name, cell (a cell of the plan), x, y, rotation, mirror
   * - rect
     - layer, box (x1, y1, x2, y2 in um)
   * - label
     - layer, text, box; place.py draws the metal, the pin shape and the text
       at the centre of the box

An instance is mirrored at the x axis first, then rotated counterclockwise by
a multiple of 90 degrees, then moved to (x, y). Lengths go to a PCell as
strings in um (``"9.46u"``) and counts (Nx, ng, b) as integers. Lengths lie on
the 5 nm grid, because the kit's PCells draw them as given. place.py fails,
and writes no GDS, on an unknown key, cell, library, PCell, PCell parameter or
layer, on a rotation that is no multiple of 90 degrees, on a cell that holds
itself and on a cell that the top cell does not reach.

lawvce/pcells.tcl gives the outline and the terminal rectangles of each PCell
in its own frame, from its parameters. The procs repeat the arithmetic of the
kit's PCell code, and tests/geometry.test places each PCell in KLayout at the
smallest and largest sizes the LNA uses and compares every rectangle with the
drawn shapes to 5 nm.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - sizing kind
     - PCell
     - terminals
   * - npn13G2
     - npn13G2
     - C and B on Metal1 strips, E on the Metal2 strip over the Metal1 of
       each emitter
   * - rppd
     - rppd
     - PLUS on the Metal1 head before the body, MINUS after it; straight
       resistors (b = 0) only
   * - cap_cmim
     - cmim
     - PLUS on TopMetal1, MINUS on Metal5
   * - sg13_lv_nmos, sg13_lv_pmos
     - nmos, pmos
     - S on the even Metal1 strips counted from the origin, D on the odd
       ones, G on the GatPoly of every finger
   * - ptap1, ntap1
     - ptap1, ntap1
     - TIE on Metal1

Each row of sizing.csv becomes one group of instances. A row with m = K is
drawn as K instances (DEVICE_1 to DEVICE_K) and no instance carries m,
because LVS must see every unit drawn. An npn13G2 row is one emitter group of
at most 10 emitters.

Channel router
--------------

lawvce/route.tcl wires a row of devices through channels above and below it.
Each terminal is taken on a vertical Metal2 riser from its middle (or from an
x it gives) to its net's track in its channel, through a via stack on a Metal1
terminal. A channel holds exactly one horizontal Metal3 track a net, in the
order of the nets' leftmost risers unless the caller gives the order. A net
with tracks in several channels is joined on Metal4 at its leftmost riser. A
port net is run to the channel's left or right end and labelled there on
Metal3. ``::lawvce::route::device`` turns a placed PCell instance into
terminals and obstacles, and gives a MOS gate a poly contact beyond its
fingers, over a source or drain strip that leaves toward the other channel.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - track width
     - pitch
     - edge to first track
     - height of one track
   * - 0.20 um
     - 0.50 um
     - 0.355 um
     - 0.71 um
   * - 0.40 um
     - 0.64 um
     - 0.44 um
     - 0.88 um

The pitch is the taller of the track and its 0.29 um via pad, and the Metal3
space beside it, which is 0.24 um past 0.39 um of width. Before it returns,
the router checks its wires, pads and labels against each other and against
the devices' metal, and fails on two nets that touch and on two shapes closer
than the space of their layer. It fails on two nets given one track, on a net
given two tracks, on a terminal that reaches into its channel, on a net of one
terminal that is no port and on a track that runs past its channel.

A net's Metal4 join can be given its own x (``joins`` in the route
specification), so that the joins of many nets stand side by side where
nothing else runs on Metal4. A via pad on a Metal1 terminal shorter than the
pad, such as the strip of a 0.3 um MOS finger, is lengthened until pad and
terminal hold the least Metal1 area.

The router does not reach terminals above Metal2 (the plates of a cmim), bend
a riser around a shape in its way, share a track between nets or move a join
that collides, and the caller keeps the devices of a row apart. It does not
judge the notches of merged shapes or the spaces between cuts of different
stacks, which the kit's deck judges.

``make router-drc`` builds a row of three rppd, an npn13G2, two nmos and a
ptap1, routed through two channels with two joins and two ports, beside a cell
of via stacks between every pair of metals placed twice (mirrored, and rotated
by 90 degrees), and runs the kit's run_drc.py on it with ``--mp=1
--no_density``, which runs the main and the maximal rule sets. At commit
22b87fb it reported no violation. The three decks run as signoff runs them
(main deck flat without FEOL, main deck deep without BEOL, maximal deck flat)
reported no item either.

Bias cell
---------

lawvce/plan_bias.tcl draws the cell lna_bias from the bias rows of
sizing.csv. ``::lawvce::plan_bias::cell GROUPS`` takes the instance groups of
the sizing table and returns the cell, and ``::lawvce::plan_bias::pins
GROUPS`` returns its port pins in the cell's frame. The rows of lna_rf are
left out, and the cell fails on a missing bias row, on a row with too few
nets and on a body that is not the net its well or the substrate is tied to
(vdd for PMOS, vss for NMOS, npn13G2 and rppd).

The cell is a stack of bands with a routing channel between each two, and
the whole cell is wired in one call of the channel router. Nets that have
tracks in several channels are joined on Metal4 in a spine along the left
edge, vss and vdd outermost, and these two run on to their straps.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - band, bottom up
     - holds
   * - bottom edge
     - the pins of pb1 and gb, the vss strap
   * - resistors
     - RR1, and RBB above it moved 3 um to the right, both straight and
       lying along the cell; above them RREF at the left and QR1 and QB
       with a ptap1 at the right end, next to the ends of RR1 and RBB
   * - MOS and caps
     - MS1, MP1P, MD1, MBD, MP1 and MP2 in one NWell between two ntap1;
       four MN2, MN1 and four MN2 between two ptap1, then MS2, MK1, MS3,
       MI1 and a ptap1; CD1 and CC1
   * - unit array
     - MR0 and MT0 to MT6
   * - switches
     - MW0 to MW6, in the NWell of the array
   * - inverters
     - MIP0 to MIP6 in an NWell with an ntap1, MIN0 to MIN6 with a ptap1
   * - top edge
     - the trim pins, the vdd strap

The units of MR0 and of the trim legs form one array of 7 rows of 27
units, with a dummy at each end of every row. When the units do not fill the
rows evenly, the rows nearest the centre take one unit more than the others,
and every row still ends in its dummies. The units of each leg are spread at
even steps over the positions taken row by row, so the centroid of every leg
of more than one unit lies within one row and one column of the centre of
the array. The rows stand in pairs about a shared channel. The
upper row of a pair is mirrored and moved by half a column, so that the drain
risers of the two rows do not meet in the channel. The sources run on Metal1
to an ntap1 rail, 1 um wide, that lies between two pairs and ties the NWell
to vdd. The gates of a row are one GatPoly bar on the channel side, contacted
once, above the bar past the last unit. A dummy has its drain, source and
gate on the rail, because LVS drops only devices whose drain, gate and
source share one net. Its gate stops short of the bar and is contacted on the
rail side.

The router reaches no cmim plate, so each plate of CD1 and CC1 is brought
out past the Metal5 plate to a Metal2 pad that the router takes. The top
plate leaves on a TopMetal1 tab to a stack down from TopMetal1 on the side
of the array, the bottom plate on a Metal5 tab to a stack down from Metal5
on the other side. A riser that enters a channel from one side can meet a
riser of another net that enters it from the other side at the same x, so a
band is moved to the right, device by device, until its risers keep 0.6 um
from those of the band across the channel.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - pin
     - layer
     - box in the cell frame (um)
   * - pb1
     - Metal2
     - 14.30, 0.00 to 14.70, 1.00
   * - gb
     - Metal2
     - 16.30, 0.00 to 16.70, 1.00
   * - trim[k], k = 0 to 6
     - Metal2
     - 48.67 + 2k, 128.21 to 49.07 + 2k, 129.21
   * - vss
     - Metal5
     - 0.00, 0.00 to 180.37, 3.00
   * - vdd
     - Metal5
     - 0.00, 126.21 to 180.37, 129.21

The cell measures 180.37 by 129.21 um (23306 um2) on the sizing at commit
73ab7c6. ``tclsh tests/bias_cell.tcl views/sizing.csv build`` writes the
cell alone with port labels (build/layout/lna_bias.json), a netlist of the
bias rows (build/netlist/lna_bias.spice) and a signoff configuration of that
one cell (build/bias/scratch.toml). After place.py, the kit's run_drc.py
with ``--mp=1 --no_density`` reported no violation, and ``signoff run
build/bias/scratch.toml --only drawn`` passed drc, lvs (48 devices and 11
ports) and pex, also with ``parasitics = "rc"``. That extraction holds
1460 fF of wiring capacitance, of which 532 fF are on pg (mostly the gate
bars), 282 fF on rc1, which adds to the 2 pF of CC1, and 64 fF each on pb1
and gb. The same passed with 6 and 9 array rows, with MR0 at 60 units, and on
the sizing of main at commit b38f921 (MR0 at 63 units, caps of 36.515 um,
23300 um2).
