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
