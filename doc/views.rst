Views of the block
==================

The block is handed to the level above as a symbol (views/lna.sym), a LEF
(views/lna.lef), a two-port Verilog-A model (views/lna.va), a datasheet
(doc/datasheet.md) and a CACE datasheet (cace/lna.yaml). Every view is
generated from the output of lawvce and of signoff, so a second target file
rebuilds them all.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - view
     - command
     - reads
   * - views/lna.lef
     - ``make views`` (``lawvce views``), run by ``make``
     - build/layout/lna.json, build/lawvce/sizing.csv, the kit's sg13g2_tech.lef
   * - views/lna.va
     - ``make model`` (``lawvce model``)
     - build/extracted/lna.spice, views/trim.csv, benches/templates/sp.sp and nf.sp
   * - doc/datasheet.md
     - ``make datasheet`` (``lawvce datasheet``), run by ``make test`` after ``signoff run``
     - build/signoff/lna/spec/table.md, values.csv, the band files of the sp and nf runs, report.json
   * - cace/lna.yaml, cace/templates/
     - ``make cace-views`` (``lawvce cace``), run by ``make``
     - signoff/lna.limits.toml, signoff/lna.toml, views/lna.sym, views/trim.csv, benches/templates/

LEF
---

The LEF holds lna as one macro of class BLOCK. Its size is the bounding box
of everything the layout plan draws, with the terminals and outlines of the
PCells placed as the plan places them. The ports and their kinds come from
the sizing table, as in the schematic, and every port is a pin on the metal
and box of its label in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - pin
     - direction
     - use
     - layer
   * - rfin
     - INPUT
     - SIGNAL
     - TopMetal1
   * - rfout
     - OUTPUT
     - SIGNAL
     - Metal5
   * - vdd
     - INOUT
     - POWER
     - Metal5
   * - vss
     - INOUT
     - GROUND
     - Metal3
   * - trim[6] to trim[0]
     - INPUT
     - SIGNAL
     - Metal2

Every metal layer that the plan draws on is blocked over the whole cell
except the pin boxes on that layer. The pins lie on the cell's edges, so the
level above reaches them from outside and never routes over the block. Cut
layers are not listed. Layer names are those of the kit's technology LEF, and
the writer fails on metal that this LEF does not route, on a port without a
label, on a label that names no port, and on a label that is not wholly on
drawn metal of its own layer.

``lawvce views`` and ``signoff run signoff/lna.toml --only drawn`` at commit
f67752a wrote a macro of 263.785 by 257.085 um with 11 pins, and signoff's
lef check passed its three items: the size, the pins on their own nets'
metal, and no metal under neither a PIN nor an OBS.

Verilog-A model
---------------

The model is a noiseless two-port behind an input-referred noise voltage in
series with rfin and a noise current into the core's input. The core holds
the four admittances Y11, Y12, Y21 and Y22 over one shared denominator, as
internal nodes of ``ddt`` only, because OpenVAF takes no Laplace filter. The
noise current is Ycor times the noise voltage, plus an uncorrelated part. The
model has the ports rfin, rfout, vdd and vss, and all its voltages are taken
against vss. It stands for the block at the trim code found at test, draws no
supply current, and holds for small signals (ac, sp and noise analyses)
inside the band alone, where it was fitted.

The fit runs at the typical corner with the trim at test. One sp run gives S
at 37 points over the band, from which Y follows. Five noise runs behind
source terminations of 5, 50 and 250 ohm and of 50 + j50 and 10 + j100 ohm
at the centre of the band give, at each point, the densities Sv and Si of the
noise voltage and current and their correlation C = conj(en) in, by least
squares. Each admittance and Ycor = C / Sv is fitted as a ratio of
polynomials in s / (2 pi f0), where f0 is the centre of the band, by
Sanathanan-Koerner iteration with every element weighed by its largest
magnitude. The fit takes the fewest poles (up to 4) and the lowest numerator,
one order at most above the denominator, that hold every element within
0.1 % of its largest magnitude. A fit with a pole in the right half-plane is
refused. Sv and the uncorrelated part of Si are fitted as c0 + c1 (f / f0)^2
with both terms at least zero, and each term drives its own white source
(``white_noise``).

lawvce model writes build/va/lna.va, compiles it with ``openvaf`` to
build/va/lna.osdi, and runs the sp and nf benches from their templates on the
block and on the compiled model at the typical corner. S21, S11 and NF of the
model must lie within 0.5 dB of the block at 1.8, 2.7 and 3.6 GHz (the
frequencies of the target file), and build/va/model_check.csv holds the
comparison. A model that does not compile, and a missing netlist, fail.

``make model``, part of ``make``, fits build/extracted/lna.spice, which
``signoff extract signoff/lna.toml lna`` writes from the layout with the
wiring capacitance, and views/lna.va is that fit (under [[rebuilt]]). Its
first line names the command and the netlist it came from. ``make
model-schematic`` runs the same fit on build/netlist/lna.spice into
build/va/schematic/.

.. list-table:: model against the extracted block, ``make model`` at commit f0e6ddc
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - figure
     - frequency
     - block (dB)
     - model (dB)
     - difference (dB)
   * - S21
     - 1.8 GHz
     - 17.9545
     - 17.9578
     - +0.0033
   * - S21
     - 2.7 GHz
     - 16.2644
     - 16.2631
     - -0.0013
   * - S21
     - 3.6 GHz
     - 14.5915
     - 14.5937
     - +0.0022
   * - S11
     - 1.8 GHz
     - -8.0293
     - -8.0261
     - +0.0032
   * - S11
     - 2.7 GHz
     - -7.2400
     - -7.2414
     - -0.0013
   * - S11
     - 3.6 GHz
     - -6.6284
     - -6.6262
     - +0.0022
   * - NF
     - 1.8 GHz
     - 2.8786
     - 2.8764
     - -0.0022
   * - NF
     - 2.7 GHz
     - 2.9445
     - 2.9454
     - +0.0009
   * - NF
     - 3.6 GHz
     - 3.0410
     - 3.0396
     - -0.0013

The fit to the schematic at commit 3bffc49 held the same figures within
0.0021 dB.

The admittances of the schematic take three poles, with numerators of order
four, and Ycor takes two. The largest fit error is 0.021 % of Y22 and 0.1 %
of Sv.

tests/model.test fits a 6 dB tee attenuator whose shunt arm alone is noisy,
with 0.5 pF at its centre (tests/cases/model_attenuator.spice). Its model
reproduces S21 (-6.07 to -6.27 dB), S11 and NF (3.75 dB) of the attenuator to
0.01 dB, and its noise behind the 10 + j100 ohm termination to 1 %, which
holds the sign of the correlation. The bound is tested 0.001 dB on either side
of 0.5 dB, and a model that OpenVAF refuses, a missing extracted netlist and a
garbled band file fail.

Datasheet
---------

lawvce datasheet writes doc/datasheet.md from the spec tables that the last
``signoff run signoff/lna.toml`` left in build/signoff/lna/spec. The page
gives the pins (views/lna.sym), the corners, the trim at test
(views/trim.csv), every row with its least and greatest value and the corner
or sample where each occurs, S21 and NF over the band at every corner as
pictures in build/datasheet/, and the area. The rows are read from
values.csv, and each must agree with the least and greatest that table.md
prints, to its five significant digits. A row of the specification that
table.md lacks, a value that values.csv lacks, and a garbled or missing
values.csv fail. The pictures come from sp_band.dat and nf_band.dat, which
the sp and nf benches write in each run folder.

The page names the command and the commit of its run. The writer fails when a
file that report.json lists as an input of the run has changed since, so the
commit named is the tree that was run. The committed copy is the page of the
last run before the commit that holds it, and it is not under ``rebuilt``.

CACE datasheet
--------------

cace/lna.yaml is a CACE datasheet (format 5.2) of the pins, the corners and
every row of the specification, with the limits of signoff/lna.limits.toml
and signoff/lna.toml. Rows of one bench at the same corners share a CACE
parameter, a fixed supply (``at = {vdd = 0.9}``) makes a parameter of its
own, and each mismatch row is a parameter of 30 seeds at its corner. Stretch
rows have ``fail: false``. A single condition, ``corner``, selects a section
of cace/templates/corners.sp that loads the libraries of the kit and sets the
temperature and the supply of that corner, because CACE would otherwise run
every combination of its conditions. cace/ and build/cace/ must be equal,
which signoff/lna.toml checks under ``rebuilt``.

Each template is an xschem sheet of one code block that includes the bench
from cace/templates/BENCH_body.sp, because xschem reads the quotes of the
trim search as its own. The body is the bench that signoff runs, generated
from benches/templates/, with the trim at test. It keeps every figure that a
row reads, in the base unit of the row's unit (A for mA, s for us), since
CACE scales a result into its row's unit, and writes them to the data file
that CACE reads. The data file is named relative to the run folder, because
ngspice lowers the case of every path in the deck.

CACE 2.13.0 (cace/requirements.txt) is installed from PyPI into
build/cace-venv by ``.ci/run`` and by ``make cace-install``. ``make test``
runs it on the schematic after ``signoff run``, through ``lawvce
cace-check``, which then holds every figure of CACE to the schematic value
of signoff for the same row, corner and sample, within 0.2 % or 0.002 in
the row's unit. Once lna has a layout ``signoff run`` prints only extracted
figures, so the schematic values come from ``signoff sim signoff/lna.toml
BENCH --schematic`` for sp, nf, supply and step (``make schematic-runs``,
under build/signoff/schematic/). In ``make test`` at commit 364e083 it
compared 225 figures and missed none. CACE draws the same mismatch samples as signoff,
because both load the ``_mismatch`` libraries with ``.option seed`` set to the
sample's number, and plain ngspice keeps the mismatch across ``reset`` and
``alterparam``. CACE exits 2 when a row misses its limit, which is left to
signoff, and any other failure of CACE fails the check.

.. list-table:: CACE parameters
   :header-rows: 1
   :widths: 26 34 40

   * - parameter
     - rows
     - runs
   * - sp
     - s21, s11, s22, stability
     - CACE, five corners
   * - nf
     - nf
     - CACE, five corners
   * - supply
     - gain_at_075
     - CACE, five corners
   * - supply_vdd_0p9
     - idd
     - CACE, five corners at 0.9 V
   * - step
     - startup, settle
     - CACE, five corners
   * - s21_mismatch, idd_mismatch, idd_mismatch_hot, s21_mismatch_slow,
       s21_mismatch_slow_hot, nf_mismatch_slow_hot
     - one row each
     - CACE, 30 seeds at the row's corner
   * - p1db
     - ip1db
     - neither, ``make large-signal`` outside CI
   * - iip3
     - iip3
     - neither, ``make large-signal`` outside CI
   * - area
     - area
     - signoff's LVS, once the layout exists

CACE runs on the schematic only, which it captures itself from
build/xschem/lna.sch. On a layout it would extract the netlist with a Magic
run of its own, and signoff finds other extractions more than 5 % away from
its own, so every row on the extracted block is judged by signoff's plain
decks. ``make cace`` on commit 3bffc49 ran the 11 parameters in 3 min 57 s on
two cores that other work shared (``LAWVCE_JOBS=2``), and all 225 figures
agreed with the ``signoff run`` of the same commit.
