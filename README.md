# lawvce

lawvce sizes the low-noise stage of an RF front end on IHP SG13G2 from simulation. It sweeps one npn13G2 cell over collector current density and collector-emitter voltage, extracts the two-port noise parameters from ngspice `.noise` runs, and chooses the current density, the emitter count and the lowest safe VCE, a little above the edge where the base-collector junction turns on. Its proof block is a two-stage resistive-feedback LNA for 1.8 to 3.6 GHz at 0.9 V, biased by CMOS mirrors from an rppd reference and laid out from the kit's SG13_dev PCells.

## Commands

| command | what it does |
|---|---|
| `make` | the main job on the default target (targets/lna_1g8_3g6.tcl): npn_cell schematic and layout, the noise-parameter sweep, the bias choice and its plots, the sizing of the proof block, its benches, its schematic, its layout, its LEF and the Verilog-A model fitted to the extracted block |
| `make test` | every test: the unit tests, the noise, extracted-cell and bench checks (with `check-p1db`), the LNA report (`lna-report`), the trim code sweep (`trim-sweep`), then `signoff run signoff/lna.toml`, the datasheet from that run and the CACE run held to it |

Single steps have targets of their own.

| target | subcommand | writes or checks |
|---|---|---|
| `netlist` | `lawvce schematic` | npn_cell schematic and netlist |
| `layout` | `lawvce plan` | layout plans and GDS of npn_cell and lna (build/layout/, build/gds/), and a picture of lna (build/layout/lna.png) |
| `router-drc` | `tclsh tests/router_demo.tcl` | a row of kit devices wired by the channel router, in the kit's DRC deck, outside CI |
| `wiring` | `lawvce wiring` | the wiring capacitance of the RF nets in the netlist that `signoff run` extracts (build/layout/wiring.csv) |
| `sweep` | `lawvce sweep` | build/lawvce/noise_parameters.csv |
| `choose` | `lawvce choose` | current_density.csv, vce_floor.csv, emitter_count.csv, bias_point.csv |
| `plots` | `lawvce plots` | build/lawvce/plots/*.png |
| `size` | `lawvce size` | simulates the committed winner (views/sizing.csv) and its neighbours again, fails when a neighbour beats it, and writes sizing.csv, trim.csv and sizing_attempts.csv |
| `size-search` | `lawvce size-search` | the whole sizing search and the trim target and range, outside CI; writes the views that `size` confirms |
| `benches` | `lawvce benches` | build/benches/*.sp from benches/templates/*.sp and the trim table |
| `schematic` | `lawvce schematic-lna` | lna schematic, symbol and netlist |
| `check-noise`, `check-yopt` | `lawvce check-noise`, `lawvce check-yopt` | noise parameters against direct NF, Yopt, hand and scaling checks |
| `check-extracted` | `lawvce check-extracted` | the check point on the extracted npn_cell |
| `check-lna` | `lawvce check-lna` | the sp and nf benches against a hand gain and a second noise run |
| `check-p1db` | `signoff sim signoff/large_signal.toml` and `lawvce check-p1db` | the small-signal gain of the p1db bench against S21 of the sp bench on the schematic at typical |
| `lna-report` | `lawvce report-lna` | the LNA operating point and trim code at every corner, its noise shares, and the input admittance at b1 split by element |
| `trim-sweep` | `lawvce trim-sweep` | the supply current at every trim code at typical, slow_hot and fast_hot (build/lawvce/trim_sweep.csv); fails on a step back of a whole LSB |
| `trim-spread` | `signoff sim` and `lawvce trim-spread` | 300 mismatch samples at fast_hot on other seeds, outside CI: the greatest current and the codes at an end of the range (build/lawvce/trim_spread.csv) |
| `crossings` | `signoff sim signoff/crossings.toml BENCH` | the benches on the extracted lna at the crossing corners of passives against transistors, outside CI |
| `views` | `lawvce views` | the LEF of lna from its layout plan (build/lef/lna.lef), which views/lna.lef holds committed |
| `model` | `lawvce model` | the Verilog-A model fitted to build/extracted/lna.spice (from `signoff extract`), compiled by openvaf into build/va/, and its S21, S11 and NF against the block; fails with "no extracted netlist" without a layout |
| `model-schematic` | `lawvce model-schematic` | the same fit on build/netlist/lna.spice, into build/va/schematic/ |
| `datasheet` | `lawvce datasheet` | doc/datasheet.md and build/datasheet/*.png from the last `signoff run` |
| `cace-views` | `lawvce cace` | build/cace/lna.yaml and build/cace/templates/, which cace/ holds committed |
| `cace-install` | | CACE at the version of cace/requirements.txt in build/cace-venv |
| `cace` | `lawvce cace-check` | CACE on the schematic, every figure held to `signoff sim BENCH --schematic` runs of sp, nf, supply and step (`schematic-runs`) |
| `large-signal` | `signoff sim signoff/large_signal.toml` | the p1db and iip3 benches on the extracted lna at every corner, outside CI, because the p1db bench takes about 20 minutes a corner there |
| `settling` | `signoff sim signoff/settling.toml` | the p1db and iip3 benches on the schematic with every settling time scaled by `SETTLING_FACTOR` (twice unless set) at `SETTLING_CORNERS`, and the p1db bench over the band with `P1DB_BAND=1`, outside CI |

Every rule sets `PDK=ihp-sg13g2` itself, because the machine's default kit is another one, and `PDK_ROOT` defaults to /opt/pdk. `LAWVCE_JOBS` sets how many ngspice processes the sweep runs at once (default `nproc`).

The methods are described in doc/noise_parameters.rst, doc/bias_choice.rst and doc/lna.rst, the bench rules in doc/benches.rst, the layout in doc/layout.rst, the LEF, model, datasheet and CACE views in doc/views.rst and the review of the plan in doc/design_review.rst. doc/datasheet.md is generated.

## CACE and plain decks

CACE runs on the schematic every row that has a bench: s21, s11, s22, stability, nf, idd, gain_at_075, startup and settle at the five corners, and the six mismatch rows at 30 seeds each. Its figures must agree with those of signoff on the schematic, so CACE is a second reading of the same benches and not the sign-off. Every row on the extracted block is judged by signoff on its plain ngspice decks in benches/, because CACE would extract the layout with its own Magic run, and other extractions differ from signoff's by more than 5 %. The area comes from signoff's LVS once the layout exists, and the p1db bench behind ip1db takes minutes a corner even on the schematic, so CACE runs neither.

## Tools

The project needs Tcl 8.6 with tcllib, make, gnuplot, ngspice, xschem, KLayout with the kit's SG13_dev PCells, OpenVAF (`openvaf`), the sign-off command `signoff`, Python 3 and CACE. `signoff` judges the cells in DRC, LVS and extraction and holds the block to the specification in signoff/lna.limits.toml. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. Every row of the specification that is not met or not built yet stands in signoff/pending, and CI prints that list. Test cases that fail and stay in the suite, and failing items of the project's own checks, are listed in tests/misses.

ngspice, xschem, KLayout, OpenVAF, `signoff` and Python 3 come with the machine and are not installed by CI. `.ci/run` stops at once, naming the tool, when one of them is not on PATH. It then installs the Debian packages tcl8.6, tcllib, make and gnuplot-nox, installs CACE from PyPI at the version pinned in cace/requirements.txt into a venv in build/cace-venv, and runs `make` and `make test`. gnuplot comes as gnuplot-nox, because plots are only written to files. When HOME is unset, `.ci/run` sets it to a new temporary folder, and it makes the .xschem folder in HOME, without which xschem writes no netlist.
