Layout
======

Every layout is drawn from a plan that ``lawvce plan`` writes to
build/layout/ as JSON. layout/place.py reads the plan in KLayout
(``klayout -zz -r layout/place.py -rd plan=PLAN -rd gds=GDS``), places the
kit's SG13_dev PCells and the plan's own cells, draws the rectangles and
labels and writes the GDS. Every size is set in the plan generator. The
SG13G2 rules that it draws by are held in lawvce/geometry.tcl, taken from the
SG13G2 Layout Rules (Rev. 0.4, sections 2, 5.8, 5.14, 5.16, 5.17, 5.19 to
5.22 and 7.3), and a unit test compares them with the rule values that the
kit's DRC deck reads.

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
